# Design failures

Each failure met while building Lubtick, with its cause and the fix. The newest are at the end.


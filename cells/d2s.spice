.subckt d2s VREG VSS IB OUTP OUTN CLK_OSC
* placeholder, replaced by the block's design
.ends d2s

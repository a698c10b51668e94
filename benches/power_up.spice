* power-up from a supply ramp, so no operating point is needed (decks run tran with uic);
* the 1 MHz bench clock, and en raised 10 ns after a rising clock edge
vsupply vdd 0 pwl(0 0 1u {vdd})

vclock clksrc 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclock clksrc clk 100
ven ensrc 0 pwl(0 0 1.51u 0 1.511u {vdd})
ren ensrc en 100

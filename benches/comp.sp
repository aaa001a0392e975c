* comp: comparator decision time at +1 mV and -1 mV

.include ../design/comparator.sp

* supplies
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
vrefsrc vrefin 0 {vref}
rref vrefin vref 10

* clock, 3.2 MHz, 156 ns high, 1 ns edges through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 200n 1n 1n 155n 312.5n)
rclk clksrc clk 50

* inputs from the array top plates (1 kohm into 8 pF a side)
* Strobes every 312.5 ns from 200 ns see -1 mV at 0.5 V, then +1 and -1 mV at each of 0.40, 0.5
* and 0.58 V of common mode, the range the top plates cover at the strobes of a conversion with the
* input common mode at its limits. Inputs change in the low phases.
vinp inpsrc 0 pwl(0 0.4995 412.5n 0.4995 413.5n 0.4005 725n 0.4005 726n 0.3995 1037.5n 0.3995 1038.5n 0.5005
+ 1350n 0.5005 1351n 0.4995 1662.5n 0.4995 1663.5n 0.5805 1975n 0.5805 1976n 0.5795)
vinn innsrc 0 pwl(0 0.5005 412.5n 0.5005 413.5n 0.3995 725n 0.3995 726n 0.4005 1037.5n 0.4005 1038.5n 0.4995
+ 1350n 0.4995 1351n 0.5005 1662.5n 0.5005 1663.5n 0.5795 1975n 0.5795 1976n 0.5805)
rinp inpsrc inp 1k
rinn innsrc inn 1k
cinp inp 0 8p
cinn inn 0 8p

xcomp inp inn clk outp outn vref vdd 0 comparator

* controller input
cloadp outp 0 5f
cloadn outn 0 5f

.control
save v(clk) v(outp) v(outn) v(inp) v(inn)
tran 0.1n 2300n 0 0.1n
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata comp.txt v(clk) v(outp) v(outn) vin
.endc
.end

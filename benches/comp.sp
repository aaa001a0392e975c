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

* inputs, 0.5 V common mode from the array top plates (1 kohm into 8 pF a side)
* Strobes at 200, 512.5 and 825 ns see -1 mV, +1 mV and -1 mV, switched in the low phases.
vinp inpsrc 0 pwl(0 0.4995 400n 0.4995 401n 0.5005 720n 0.5005 721n 0.4995)
vinn innsrc 0 pwl(0 0.5005 400n 0.5005 401n 0.4995 720n 0.4995 721n 0.5005)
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
tran 0.1n 1000n 0 0.1n
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata comp.txt v(clk) v(outp) v(outn) vin
.endc
.end

* Controller co-simulation through d_cosim and Verilator, two frames with comp held low

* rst_n rises between rising edges, and the reset synchronizer releases the controller on the
* second rising edge after it, so rising edge n of the frame is at 156.25 ns + (n + 3) * 312.5 ns.
* Reset spans both clock edges so that the falling-edge flops are reset. samp stays low through
* reset and first rises as frame 0 starts tracking, on the falling edge before its rising edge 0,
* so the next frames start on the second and third rises. selfcal is low, so no frame holds a
* code and code_held stays low.
.param period=312.5n
vclk clk_a 0 pulse(0 1.2 {period/2} 1p 1p {period/2} {period})
vrst rst_a 0 pwl(0 1.2 20n 1.2 21n 0 650n 0 651n 1.2)
vcal cal_a 0 0
vselfcal selfcal_a 0 0
vcomp comp_a 0 0

* Bridges and d_cosim without their 1 ns default delays
ainputs [clk_a rst_a cal_a selfcal_a comp_a] [clk rst_n cal_en selfcal comp] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

adut [clk rst_n cal_en selfcal comp]
+ [samp samp_top comp_clk drv_en d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid code_held
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ ctrl
.model ctrl d_cosim(simulation="../../build/cosim/sar_ctrl_cosim.so" delay=1p)

aoutputs [samp samp_top comp_clk drv_en d13 d0 valid code_held c9 c0]
+ [samp_a samp_top_a comp_clk_a drv_en_a d13_a d0_a valid_a code_held_a c9_a c0_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=1p t_fall=1p)

.control
set noaskquit
tran 5n 21.5u

* Measures that fail keep these values and so fail the checks below
let samp_reset_max = -1
let samp_rise_0 = -1
let top_rise_0 = -1
let top_fall_1 = -1
let samp_fall_1 = -1
let samp_rise_1 = -1
let top_fall_2 = -1
let samp_fall_2 = -1
let samp_rise_2 = -1
let valid_rise = -1
let strobes_1 = -1
let dither_a = -1
let dither_b = -1
let trial_b = -1
let code_msb = -1
let code_lsb = -1
let held_max = -1

meas tran samp_reset_max max v(samp_a) from=30n to=900n
meas tran samp_rise_0 when v(samp_a)=0.6 rise=1
meas tran top_rise_0 when v(samp_top_a)=0.6 rise=1
meas tran top_fall_1 when v(samp_top_a)=0.6 fall=1
meas tran samp_fall_1 when v(samp_a)=0.6 fall=1
meas tran samp_rise_1 when v(samp_a)=0.6 rise=2
meas tran top_fall_2 when v(samp_top_a)=0.6 fall=2
meas tran samp_fall_2 when v(samp_a)=0.6 fall=2
meas tran samp_rise_2 when v(samp_a)=0.6 rise=3
meas tran valid_rise when v(valid_a)=0.6 rise=1
meas tran strobes_1 integ v(comp_clk_a) from=0 to=11.5u
meas tran dither_a find v(d0_a) at=4.5u
meas tran dither_b find v(d0_a) at=8.5u
meas tran trial_b find v(d13_a) at=8.5u
meas tran code_msb find v(c9_a) at=20.5u
meas tran code_lsb find v(c0_a) at=20.5u
meas tran held_max max v(code_held_a) from=1u to=21.5u

let failures = 0
let strobe_count = strobes_1 / (1.2 * 156.25e-9)
echo samp at most $&samp_reset_max V in reset, expected 0
echo samp and samp_top first rise at $&samp_rise_0 and $&top_rise_0 s, expected 9.375e-07 for both
echo samp_top falls at $&top_fall_1 and $&top_fall_2 s, expected 2.65625e-06 and 1.265625e-05
echo samp falls at $&samp_fall_1 and $&samp_fall_2 s, expected 2.8125e-06 and 1.28125e-05
echo samp rises at $&samp_rise_1 and $&samp_rise_2 s, expected 1.09375e-05 and 2.09375e-05
echo valid rises at $&valid_rise s, expected 1.578125e-05
echo strobes in the first frame $&strobe_count, expected 26
echo dither d0 $&dither_a V in pass A and $&dither_b V in pass B, d13 $&trial_b V in pass B
echo code msb $&code_msb V and lsb $&code_lsb V, expected 1.2 and 1.2 for code 1023
echo code_held at most $&held_max V, expected 0
if samp_reset_max < -0.1 | samp_reset_max > 0.1
  let failures = failures + 1
end
if abs(samp_rise_0 - 0.9375e-6) > 2e-9 | abs(top_rise_0 - 0.9375e-6) > 2e-9
  let failures = failures + 1
end
if abs(top_fall_1 - 2.65625e-6) > 2e-9
  let failures = failures + 1
end
if abs(top_fall_2 - 12.65625e-6) > 2e-9
  let failures = failures + 1
end
if abs(samp_fall_1 - 2.8125e-6) > 2e-9
  let failures = failures + 1
end
if abs(samp_fall_2 - 12.8125e-6) > 2e-9
  let failures = failures + 1
end
if abs(samp_rise_1 - 10.9375e-6) > 2e-9
  let failures = failures + 1
end
if abs(samp_rise_2 - 20.9375e-6) > 2e-9
  let failures = failures + 1
end
if abs(valid_rise - 15.78125e-6) > 2e-9
  let failures = failures + 1
end
if abs(strobe_count - 26) > 0.1
  let failures = failures + 1
end
if dither_a < 1.1 | dither_b > 0.1 | trial_b < 1.1 | code_msb < 1.1 | code_lsb < 1.1
  let failures = failures + 1
end
if held_max < -0.1 | held_max > 0.1
  let failures = failures + 1
end
if failures > 0
  echo cosim_frames: FAIL, $&failures checks failed
  quit 1
end
echo cosim_frames: PASS
quit 0
.endc
.end

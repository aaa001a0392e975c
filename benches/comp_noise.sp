* comp_noise: comparator input-referred noise, estimated from .noise

* ngspice has no periodic noise analysis, so this is an estimate. The preamplifier is a linear
* stage while the latch enables it, and its output noise comes from .noise in that state, with
* the latch in reset as its load, integrated from 10 Hz to 10 GHz by measure.noise and divided
* by the midband gain. The latch adds its own input-referred estimate, referred through the
* same gain and added in power.

.include ../design/comparator.sp

* supplies
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
vrefsrc vrefin 0 {vref}
rref vrefin vref 10

* clock held low, so the latch is in reset, enables the preamp and loads it as it does while the preamp settles
vclk clk 0 0

* differential input, noiseless drive
* The control block repeats the estimate at 0.40, 0.5 and 0.58 V of common mode, the range the top
* plates cover at the strobes of a conversion with the input common mode at its limits.
vcm cm 0 0.5
vdiff diff 0 dc 0 ac 1
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* one supply for both halves, and the preamp's outputs at xcomp.midp and xcomp.midn
xcomp inp inn clk outp outn vdd vdd 0 comparator_split
cloadp outp 0 5f
cloadn outn 0 5f

* Pull the SR latch into a decided state. Its symmetric operating point is metastable and
* draws crowbar current, which no strobe resolves here (.nodeset did not hold it).
rdecided outn vdd 1k

* latch input device at the start of evaluation, for the latch estimate
* Same size as the latch's input pair, gate at the preamp output, drain at the supply
* source so that its current does not load vdd.
vlatchgate latchgate 0 0.7
vlatchdrain vddsrc latchdrain 0
xmlatch latchdrain latchgate 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

.control
set wr_singlescale
set wr_vecnames
echo "* common modes of the estimate" > common_modes.txt
foreach cm 0.40 0.5 0.58
  alter vcm dc = $cm
  set latchfile = latch_{$cm}.txt
  set gainfile = gain_{$cm}.txt
  set noisefile = noise_{$cm}.txt

  * latch estimate
  * Each input device's thermal noise (4kT gamma gm) integrates for the time the tail current
  * takes to pull the x node by Vthn and then sn or sp by |Vthp|. Small-signal at tt these nodes
  * hold about 5 fF and 8 fF, and with both thresholds taken as 0.37 V the charge is 4.8 fC,
  * so T = 4.8 fC / Id and sigma^2 = 4kT gamma / (gm/Id x 4.8 fC).
  * gm/Id comes from a 1 mV step of the replica at the preamp's output common mode.
  op
  let gate = (v(xcomp.midp) + v(xcomp.midn)) / 2
  set gatevalue = $&gate
  alter vlatchgate dc = $gatevalue
  op
  let current = i(vlatchdrain)
  set current0 = $&current
  let gate = $gatevalue + 1e-3
  set gatevalue1 = $&gate
  alter vlatchgate dc = $gatevalue1
  op
  let gm_id = ln(i(vlatchdrain) / $current0) / 1e-3
  echo "latch_gm_id = $&gm_id" > $latchfile
  echo "latch_charge_c = 4.8e-15" >> $latchfile
  echo "latch_gamma = 1.0" >> $latchfile
  echo "latch_input_cm_v = $gatevalue" >> $latchfile

  * preamp gain and output noise
  ac dec 20 10 10g
  let gain = mag(v(xcomp.midp) - v(xcomp.midn))
  wrdata $gainfile gain
  noise v(xcomp.midp, xcomp.midn) vdiff dec 20 10 10g
  setplot previous
  wrdata $noisefile onoise_spectrum
  echo "$cm" >> common_modes.txt
end
.endc
.end

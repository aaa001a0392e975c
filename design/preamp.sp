* Comparator preamplifier: NMOS pair, rhigh loads, tail mirrored from a vdd branch
* outp rises when inp > inn. vref is not used inside; the port stays for the comparator's interface.

.subckt preamp inp inn outp outn vref vdd vss

* bias branch, about 1.4 uA from vdd
* Five load units in series, so the drop is (5/2)(1/5)(vdd - Vgs) at every resistor corner.
* The bias hangs on vdd, not vref, so the outputs follow the supply at about 0.5 V/V and keep
* the pair saturated at 0.58 V in with ff, 1.08 V and 105 C.
xrbias1 vdd bias1 vss rhigh w=0.5u l=7.5u b=4
xrbias2 bias1 bias2 vss rhigh w=0.5u l=7.5u b=4
xrbias3 bias2 bias3 vss rhigh w=0.5u l=7.5u b=4
xrbias4 bias3 bias4 vss rhigh w=0.5u l=7.5u b=4
xrbias5 bias4 bias vss rhigh w=0.5u l=7.5u b=4
* L = 2 um keeps the 5:1 mirror between 4.6 and 5.6 while the tail's drain moves from 0.14 to 0.44 V.
xmbias bias bias vss vss sg13_lv_nmos w=4u l=2u ng=1

* tail, 5x the bias branch
xmtail tail bias vss vss sg13_lv_nmos w=20u l=2u ng=5

* input pair, gm/Id near 29 at tt and 21 at ff and 105 C
* L = 2 um for an intrinsic gain above 18 at the top of the common-mode range, and the width
* keeps it in weak inversion. At 0.42 V in the tail still has 0.14 V across it at ss_cold.
xminp outn inp tail vss sg13_lv_nmos w=64u l=2u ng=16
xminn outp inn tail vss sg13_lv_nmos w=64u l=2u ng=16

* loads, about 130 kohm each for a 0.48 V drop at tt
* One unit of the bias string, so the load drop tracks the bias current's resistor exactly.
xrloadp vdd outp vss rhigh w=0.5u l=7.5u b=4
xrloadn vdd outn vss rhigh w=0.5u l=7.5u b=4

* band limit, pole near 16 MHz at tt and 10 MHz at ss_cold with the drains and 10 fF of latch
xcbandp outp vss cap_cmim w=6u l=6u mm_ok=1
xcbandn outn vss cap_cmim w=6u l=6u mm_ok=1

* estimated wiring
cwirep outp vss 3f
cwiren outn vss 3f
cwiretail tail vss 2f
cwirebias bias vss 2f

.ends preamp

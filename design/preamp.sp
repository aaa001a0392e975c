* Comparator preamplifier: NMOS pair, rhigh loads, tail mirrored from a vdd branch and switched by en
* outp rises when inp > inn. The tail conducts only while en is high, and the outputs rest at vdd otherwise.

.subckt preamp inp inn outp outn en vdd vss

* bias branch, about 0.45 uA from vdd at tt
* Twenty load units in series against a 10:1 mirror and loads of two units, so the drop across a
* load is (vdd - Vgs)/2 at every resistor corner. The bias hangs on vdd, not vref, so the outputs
* follow the supply at about 0.5 V/V and keep the pair saturated at 0.58 V in with ff, 1.08 V and 105 C.
xrbias1 vdd bias1 vss rhigh w=0.5u l=7.5u b=4
xrbias2 bias1 bias2 vss rhigh w=0.5u l=7.5u b=4
xrbias3 bias2 bias3 vss rhigh w=0.5u l=7.5u b=4
xrbias4 bias3 bias4 vss rhigh w=0.5u l=7.5u b=4
xrbias5 bias4 bias5 vss rhigh w=0.5u l=7.5u b=4
xrbias6 bias5 bias6 vss rhigh w=0.5u l=7.5u b=4
xrbias7 bias6 bias7 vss rhigh w=0.5u l=7.5u b=4
xrbias8 bias7 bias8 vss rhigh w=0.5u l=7.5u b=4
xrbias9 bias8 bias9 vss rhigh w=0.5u l=7.5u b=4
xrbias10 bias9 bias10 vss rhigh w=0.5u l=7.5u b=4
xrbias11 bias10 bias11 vss rhigh w=0.5u l=7.5u b=4
xrbias12 bias11 bias12 vss rhigh w=0.5u l=7.5u b=4
xrbias13 bias12 bias13 vss rhigh w=0.5u l=7.5u b=4
xrbias14 bias13 bias14 vss rhigh w=0.5u l=7.5u b=4
xrbias15 bias14 bias15 vss rhigh w=0.5u l=7.5u b=4
xrbias16 bias15 bias16 vss rhigh w=0.5u l=7.5u b=4
xrbias17 bias16 bias17 vss rhigh w=0.5u l=7.5u b=4
xrbias18 bias17 bias18 vss rhigh w=0.5u l=7.5u b=4
xrbias19 bias18 bias19 vss rhigh w=0.5u l=7.5u b=4
xrbias20 bias19 bias vss rhigh w=0.5u l=7.5u b=4
* L = 2 um holds the mirror ratio while the tail's drain moves over the corners and common modes.
xmbias bias bias vss vss sg13_lv_nmos w=1u l=2u ng=1

* tail, ten fingers of the diode, at the diode's current density
xmtail sink bias vss vss sg13_lv_nmos w=10u l=2u ng=10

* tail switch
* It sits at the mirror's drain, where only its small overlap couples to the bias node, so the
* mirror starts at its full current. It drops 1 mV at ss_cold and 8 mV at ff, 1.08 V and 0.58 V in,
* where the tail has headroom to spare.
xmswitch tail en sink vss sg13_lv_nmos w=2u l=0.13u ng=1

* input pair, in weak inversion at about 55 nA/um a side at tt
* L = 2 um for an intrinsic gain above 18 at the top of the common-mode range.
xminp outn inp tail vss sg13_lv_nmos w=32u l=2u ng=8
xminn outp inn tail vss sg13_lv_nmos w=32u l=2u ng=8

* loads, two units of the bias string each, about 270 kohm for a 0.47 V drop at tt
xrloadp1 vdd loadp vss rhigh w=0.5u l=7.5u b=4
xrloadp2 loadp outp vss rhigh w=0.5u l=7.5u b=4
xrloadn1 vdd loadn vss rhigh w=0.5u l=7.5u b=4
xrloadn2 loadn outn vss rhigh w=0.5u l=7.5u b=4

* band limit, pole near 9.5 MHz at tt and 5.7 MHz at ss_cold with the drains and the latch
xcbandp outp vss cap_cmim w=6u l=6u mm_ok=1
xcbandn outn vss cap_cmim w=6u l=6u mm_ok=1

* estimated wiring
cwirep outp vss 3f
cwiren outn vss 3f
cwiretail tail vss 2f
cwiresink sink vss 1f
cwirebias bias vss 2f
cwireen en vss 2f

.ends preamp

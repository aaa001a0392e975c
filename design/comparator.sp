* Comparator: preamplifier into StrongARM latch
* outp is high when inp > inn at the strobe. The latch enables the preamplifier until it decides.

.include preamp.sp
.include latch.sp

* preamplifier and latch on their own supply pins, so the analog top can meter each
.subckt comparator_split inp inn clk outp outn vdd_preamp vdd_latch vss
xpreamp inp inn midp midn active vdd_preamp vss preamp
xlatch midp midn clk outp outn active vdd_latch vss latch

* estimated wiring, preamp to latch
cwiremidp midp vss 5f
cwiremidn midn vss 5f
.ends comparator_split

* one supply, for the block benches
* vref is not used inside. The pin stays because the benches around the sampler connect it.
.subckt comparator inp inn clk outp outn vref vdd vss
xsplit inp inn clk outp outn vdd vdd vss comparator_split
.ends comparator

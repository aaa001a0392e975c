* Comparator: preamplifier into StrongARM latch
* outp is high when inp > inn at the strobe.

.include preamp.sp
.include latch.sp

.subckt comparator inp inn clk outp outn vref vdd vss
xpreamp inp inn midp midn vref vdd vss preamp
xlatch midp midn clk outp outn vdd vss latch

* estimated wiring, preamp to latch
cwiremidp midp vss 5f
cwiremidn midn vss 5f
.ends comparator

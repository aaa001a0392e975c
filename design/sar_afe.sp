* Analog top: sampler, array, drivers and comparator

.subckt sar_afe vinp vinn samp samp_top drv_en dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10 dac11 dac12 dac13
+ comp_clk comp compb vref vdd vss
xsampler vinp vinn top_p top_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12 bp_p13
+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12 bp_n13 samp samp_top vref vdd vss sampler
xarray top_p top_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12 bp_p13
+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12 bp_n13 vss cdac

* drivers, strength scaled to the plate
DRIVERS

xcomp top_p top_n comp_clk comp compb vref vdd vss comparator
.ends sar_afe

* Analog top: sampler, array, drivers and comparator
* Every block has its own supply pins, so a converter run can meter each. vref_vcm feeds the VCM divider.

.subckt sar_afe vinp vinn samp samp_top drv_en dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10 dac11 dac12 dac13
+ comp_clk comp compb vref_vcm vref_drivers vdd_sampler vdd_drivers vdd_preamp vdd_latch vss
xsampler vinp vinn top_p top_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12 bp_p13
+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12 bp_n13 samp samp_top vref_vcm vdd_sampler vss sampler
xarray top_p top_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12 bp_p13
+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12 bp_n13 vss cdac

* drivers and their shared enable
xdrv_enable drv_en en_int enb_int vdd_drivers vss dacdrv_enable
* Eight fingers settle c13 to 0.5 mV in 8.7 ns at tt, so the fingers halve with the plate down to c10.
xdrv13 dac13 en_int enb_int bp_p13 bp_n13 vref_drivers vdd_drivers vss dacdrv fingers=8
xdrv12 dac12 en_int enb_int bp_p12 bp_n12 vref_drivers vdd_drivers vss dacdrv fingers=4
xdrv11 dac11 en_int enb_int bp_p11 bp_n11 vref_drivers vdd_drivers vss dacdrv fingers=2
xdrv10 dac10 en_int enb_int bp_p10 bp_n10 vref_drivers vdd_drivers vss dacdrv fingers=1
xdrv9 dac9 en_int enb_int bp_p9 bp_n9 vref_drivers vdd_drivers vss dacdrv fingers=1
xdrv8 dac8 en_int enb_int bp_p8 bp_n8 vref_drivers vdd_drivers vss dacdrv fingers=1
xdrv7 dac7 en_int enb_int bp_p7 bp_n7 vref_drivers vdd_drivers vss dacdrv fingers=1
xdrv6 dac6 en_int enb_int bp_p6 bp_n6 vref_drivers vdd_drivers vss dacdrv fingers=1
xdrv5 dac5 en_int enb_int bp_p5 bp_n5 vref_drivers vdd_drivers vss dacdrv fingers=1
xdrv4 dac4 en_int enb_int bp_p4 bp_n4 vref_drivers vdd_drivers vss dacdrv fingers=1
xdrv3 dac3 en_int enb_int bp_p3 bp_n3 vref_drivers vdd_drivers vss dacdrv fingers=1
xdrv2 dac2 en_int enb_int bp_p2 bp_n2 vref_drivers vdd_drivers vss dacdrv fingers=1
xdrv1 dac1 en_int enb_int bp_p1 bp_n1 vref_drivers vdd_drivers vss dacdrv fingers=1
xdrv0 dac0 en_int enb_int bp_p0 bp_n0 vref_drivers vdd_drivers vss dacdrv fingers=1

xcomp top_p top_n comp_clk comp compb vdd_preamp vdd_latch vss comparator_split
.ends sar_afe

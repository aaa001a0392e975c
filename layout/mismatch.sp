* Mismatch of the extracted array: c0 and c13 of both banks from the top-plate current
xdut top_p top_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_p6 bp_p7 bp_p8 bp_p9 bp_p10 bp_p11 bp_p12 bp_p13 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bp_n6 bp_n7 bp_n8 bp_n9 bp_n10 bp_n11 bp_n12 bp_n13 vss cdac
vtopp top_p 0 0
vtopn top_n 0 0
vvss vss 0 0
vbp0 bp_p0 0 dc 0 ac 1
vbp1 bp_p1 0 dc 0 ac 0
vbp2 bp_p2 0 dc 0 ac 0
vbp3 bp_p3 0 dc 0 ac 0
vbp4 bp_p4 0 dc 0 ac 0
vbp5 bp_p5 0 dc 0 ac 0
vbp6 bp_p6 0 dc 0 ac 0
vbp7 bp_p7 0 dc 0 ac 0
vbp8 bp_p8 0 dc 0 ac 0
vbp9 bp_p9 0 dc 0 ac 0
vbp10 bp_p10 0 dc 0 ac 0
vbp11 bp_p11 0 dc 0 ac 0
vbp12 bp_p12 0 dc 0 ac 0
vbp13 bp_p13 0 dc 0 ac 0
vbn0 bp_n0 0 dc 0 ac 1
vbn1 bp_n1 0 dc 0 ac 0
vbn2 bp_n2 0 dc 0 ac 0
vbn3 bp_n3 0 dc 0 ac 0
vbn4 bp_n4 0 dc 0 ac 0
vbn5 bp_n5 0 dc 0 ac 0
vbn6 bp_n6 0 dc 0 ac 0
vbn7 bp_n7 0 dc 0 ac 0
vbn8 bp_n8 0 dc 0 ac 0
vbn9 bp_n9 0 dc 0 ac 0
vbn10 bp_n10 0 dc 0 ac 0
vbn11 bp_n11 0 dc 0 ac 0
vbn12 bp_n12 0 dc 0 ac 0
vbn13 bp_n13 0 dc 0 ac 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let c0_p = mag(i(vtopp)) / (2 * pi * 1e6) * 1e15
let c0_n = mag(i(vtopn)) / (2 * pi * 1e6) * 1e15
echo c0_p_ff = $&c0_p
echo c0_n_ff = $&c0_n
alter vbp0 acmag=0
alter vbn0 acmag=0
alter vbp13 acmag=1
alter vbn13 acmag=1
ac lin 1 1meg 1meg
let c13_p = mag(i(vtopp)) / (2 * pi * 1e6) * 1e15
let c13_n = mag(i(vtopn)) / (2 * pi * 1e6) * 1e15
echo c13_p_ff = $&c13_p
echo c13_n_ff = $&c13_n
.endc
.end

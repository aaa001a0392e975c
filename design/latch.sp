* StrongARM latch with clock buffer and NOR SR latch
* clk high evaluates. outp goes high when inp > inn at the strobe and holds through reset.
* active is high while the latch is in reset or has not yet decided, and enables the preamplifier.

.subckt latch inp inn clk outp outn active vdd vss

* clock buffer
xmbuf1n clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmbuf1p clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmbuf2n clki clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmbuf2p clki clkb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* tail switch
xmtail tail clki vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* input pair
* sn falls when inp > inn.
xminp xn inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xminn xp inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2

* cross-coupled pair
xmcrossn sn sp xn vss sg13_lv_nmos w=1u l=0.13u ng=1
xmcrossp sp sn xp vss sg13_lv_nmos w=1u l=0.13u ng=1
xmloadn sn sp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmloadp sp sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* reset to vdd while clk is low
xmrstsn sn clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmrstsp sp clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmrstxn xn clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmrstxp xp clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* output inverters
* They give sn and sp the same load whatever the SR state, to avoid hysteresis.
xminvnn snb sn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xminvnp snb sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xminvpn spb sp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xminvpp spb sp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* SR latch, NOR pair
* Both inputs sit low in reset, so the last decision is held.
xmnorpn1 outp spb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnorpn2 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnorpp1 norp spb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmnorpp2 outp outn norp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmnornn1 outn snb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnornn2 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnornp1 norn snb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmnornp2 outn outp norn vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* preamplifier enable, NOR of the buffered nodes
* Both buffered nodes sit low in reset and while sn and sp fall together, so active falls only
* once one side has crossed the inverter's threshold. The PMOS stack is split in two with the
* order swapped, so snb and spb see the same load.
xmactn1 active snb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmactn2 active spb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmactp1 acta snb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xmactp2 active spb acta vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xmactp3 actb spb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xmactp4 active snb actb vdd sg13_lv_pmos w=0.75u l=0.13u ng=1

* estimated wiring
cwiresn sn vss 1.5f
cwiresp sp vss 1.5f
cwiresnb snb vss 1f
cwirespb spb vss 1f
cwirexn xn vss 1f
cwirexp xp vss 1f
cwireclk clki vss 3f
cwireoutp outp vss 2f
cwireoutn outn vss 2f
cwireactive active vss 1f

.ends latch

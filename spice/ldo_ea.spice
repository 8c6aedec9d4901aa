.subckt ldo_ea vin vss ibias inp inn nd n1 drive tailp tailn

* bias mirror
XMBIAS ibias ibias vss vss sg13_hv_nmos w=6u l=30u ng=3 as=1.62p ad=1.02p ps=10.44u pd=6.68u $ three units of 2u/30u, long so that the mirror runs in moderate inversion
XMTAIL tailp ibias vss vss sg13_hv_nmos w=30u l=30u ng=15 as=6.12p ad=5.1p ps=45.48u pd=37.92u $ 2.5 uA half tail, so one half carries cc times a 0.18 V/us supply slope at ss and -40 C. xrs turns the halves' mismatch into offset, so the units run in moderate inversion
XMTAIL2 tailn ibias vss vss sg13_hv_nmos w=30u l=30u ng=15 as=6.12p ad=5.1p ps=45.48u pd=37.92u $ matches xmtail

* input pair and mirror
XM1 nd inp tailp vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ weak inversion, 40 um2 for offset
XM2 n1 inn tailn vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ matches xm1
XRS tailp tailn vss rppd w=0.5u l=1160u $ splits the tail to cut gm1 to about 3 uA/V, rppd for its low tempco
XM3 nd nd vin vin sg13_hv_pmos w=40u l=4u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ ten fingers at 0.25 uA, area for offset since gm3/gm1 is about 8
XM4 n1 nd vin vin sg13_hv_pmos w=40u l=4u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ matches xm3

* stage 2
XM5 drive n1 vin vin sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one xm3 finger, so n1 rests within 10 mV of nd with xm6 at 0.33 uA
XM6 drive ibias vss vss sg13_hv_nmos w=4u l=30u ng=2 as=1.02p ad=0.68p ps=6.68u pd=4.34u $ two bias units, 0.33 uA

.ends ldo_ea

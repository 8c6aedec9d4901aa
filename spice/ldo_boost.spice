.subckt ldo_boost vin vss nd n1 drive tailp sense

XMB1 sense nd n1 vin sg13_hv_pmos w=20u l=4u ng=5 as=4.4p ad=3.8p ps=26.2u pd=21.9u $ half of xm3 at the same l, so it fires at a set share of the mirror current at every corner
XMB2 sense sense vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit diode, small for speed
XMB3 drive sense vss vss sg13_hv_nmos w=80u l=0.6u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ 40 units, pulls the pass gate down
XMB4 tailp sense vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 0.75 unit, tail boost with a bounded loop

.ends ldo_boost

.include ldo_ea.spice
.include ldo_boost.spice
.include ldo_comp.spice

.subckt ldo_core vin vss ibias inp inn vout cc drive pg run

XEA vin vss ibias inpf inn nd n1 drive tailp tailn ldo_ea
XBOOST vin vss nd n1 drive tailp sense ldo_boost
XCOMP vout cc nd n1 pg vss ldo_comp

* run inverted
XMRP run_n run vin vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN run_n run vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold-off while run is low
XMOFF drive run vin vin sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ must outrun cm and the pass gate while vin ramps
XMSENSE sense run_n vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps the boost off

* soft start
* the pair sees the reference through xrss, and xcss is held empty until run
* rises, so the output comes up along the rc rise and the boost stays in its
* proportional range
XRSS inp inpf vss rhigh w=0.5u l=340u $ about 1 Mohm
XCSS inpf css cap_cmim w=51.6u l=51.6u $ 4 pF, 4 us with xrss
XMSS inpf run_n vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, its leakage through xrss stays below 0.1 mV
XMSSC css run_n vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* soft-start feedforward
* the charging current of xcss is copied into the nodes that the rising output
* pushes through cm and cc, so the loop follows the soft start without slewing.
* vout rises 1.2 times as fast as inpf, so the ratios are 1.2 cm/css and 1.2 cc/css.
XMFD css css vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFP drive css vss vss sg13_hv_nmos w=20u l=2u ng=10 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ ten units, 1.2 cm/css and the pass gate's fall at 1.5 v and 5 ma
XMFN nd css vss vss sg13_hv_nmos w=6u l=2u ng=3 as=1.02p ad=1.02p ps=7.02u pd=7.02u $ three units, 1.2 cc/css

.ends ldo_core

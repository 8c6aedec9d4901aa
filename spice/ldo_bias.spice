.subckt ldo_bias vin vss ibias run

* beta multiplier
XM1 nbias nbias vss vss sg13_hv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ diode in weak inversion, long against dibl
XM2 pbias nbias nres vss sg13_hv_nmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u $ four fingers the size of xm1
XR1 nres vss vss rppd w=0.5u l=176u b=0 $ sets 0.5 uA per branch at tt
XM3 nbias pbias vin vin sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror, low vsg for headroom at 1.3 V
XM4 pbias pbias vin vin sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode, matched to xm3

* output mirror
XMOUT ibias pbias vin vin sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one to one with xm4

* start-up and reference-up flag
* keep xmsink near 1/200 of xm1. On a fast vin step xmstart floods nbias, and a
* stronger sink would then beat xmhold and latch the start-up on.
XMSTART nbias hold_n vin vin sg13_hv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, leaks pA at ff and 125 C
XMHOLD hold_n pbias vin vin sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ quarter of xm4, lifts hold_n once the core runs
XMSINK hold_n nbias vss vss sg13_hv_nmos w=0.3u l=12u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1/200 of xm1, about 2 nA
XCHOLD hold_n vss cap_cmim w=8u l=8u $ 96 fF, powers hold_n up low
* when vin collapses the reference stops and nothing holds hold_n, so xmrearm
* drags it down with vin and the start-up device fires again on the return
XMREARM hold_n hold_n vin vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode to vin, outruns the drain junctions

* vin slope detector
XCSLOPE vin slope cap_cmim w=25.8u l=25.8u $ 1 pF, 1 pF times the slope against the threshold below
XMDET slope slope vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode, weak inversion lets go within a microsecond
XMCMP quiet slope vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copies the slope current
XMTH quiet pbias vin vin sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 60 nA, so slopes above 0.06 V/us hold run low

* run latch
* run_n = not(hold_n and (quiet or run)): set once the reference is up and vin
* has stopped rising, kept through later supply edges, cleared with hold_n
XMNA run_n hold_n latch vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB latch quiet vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC latch run vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA run_n hold_n vin vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB run_n quiet stack vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC stack run vin vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPI run run_n vin vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI run run_n vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCRUN run vss cap_cmim w=8u l=8u $ 96 fF, powers run up low

* wire loads
XWNBIAS nbias vss cparasitic c=10f
XWPBIAS pbias vss cparasitic c=10f
XWHOLD hold_n vss cparasitic c=10f
XWRUN run vss cparasitic c=50f $ runs to ldo_core
.ends ldo_bias

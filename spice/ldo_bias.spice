.subckt ldo_bias vin vref vss ibias run

* beta multiplier
XM1 nbias nbias vss vss sg13_hv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ diode in weak inversion, long against dibl
XM2 pbias nbias nres vss sg13_hv_nmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u $ four fingers the size of xm1
XR1 nres vss vss rppd w=0.5u l=176u b=0 $ sets 0.5 uA per branch at tt
XM3 nbias pbias vin vin sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror, low vsg for headroom at 1.3 V
XM4 pbias pbias vin vin sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode, matched to xm3

* output mirror
XMOUT ibias pbias vin vin sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one to one with xm4

* start-up and reference-up flag
* keep xmsink near 1/200 of xm1, or a fast vin step latches the start-up on
XMSTART nbias hold_n vin vin sg13_hv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, leaks pA at ff and 125 C
XMHOLD hold_n pbias vin vin sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ quarter of xm4, lifts hold_n once the core runs
XMSINK hold_n nbias vss vss sg13_hv_nmos w=0.3u l=12u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1/200 of xm1, about 2 nA
XCHOLD hold_n vss cap_cmim w=8u l=8u $ 96 fF, powers hold_n up low
* re-arm on a supply collapse
XMREARM hold_n hold_n vin vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode to vin, outruns the drain junctions

* vin slope detector
XCSLOPE vin slope cap_cmim w=25.8u l=25.8u $ 1 pF, 1 pF times the slope against the threshold below
XMPRE slope pbias vin vin sg13_hv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 15 nA keeps xmdet at its threshold, so the detector answers at the start of a slow rise
XMCLAMP vin nbias slope vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds slope near 0 V on a fast fall, so the detector is not blind for microseconds when vin returns
XMDET slope slope vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode, weak inversion lets go within a microsecond
XMCMP quiet slope vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copies the slope current
XMTH quiet pbias vin vin sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 60 nA, so slopes above 0.045 V/us hold run low

* supply level against vref
XRUP vin tap vss rhigh w=0.5u l=510u b=0 $ 1.5 Mohm
XRHY tap divided vss rhigh w=0.5u l=1020u b=0 $ 3 Mohm, vin/1.45 at divided
XMHY vin run_n tap vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shorts xrup while run is high, so run clears at 1.3 V
XRDN divided vss vss rhigh w=0.5u l=3400u b=0 $ 10 Mohm
XCVREF vref vss cap_cmim w=25.8u l=25.8u $ 1 pF, takes the soft-start reset and the comparator's kick off the 10 kohm vref source
XRREF vref reference vss rhigh w=0.5u l=34u b=0 $ 100 kohm, with xcref keeps the comparator's gate charge off the vref line
XCREF reference vss cap_cmim w=10u l=10u $ 0.15 pF
XMU1 level divided tail vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU2 mirror reference tail vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU3 mirror mirror vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4 level mirror vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUT tail nbias vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a tenth of xm1, 50 nA
XMUP ok level vin vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUN ok level vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMWP ok_n ok vin vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMWN ok_n ok vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMVP supply ok_n feed vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMVF feed pbias vin vin sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 30 nA
XMVN supply ok_n vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCSUP supply vss cap_cmim w=8u l=8u $ 0.1 pF

* run latch
* run_n = not(hold_n and supply and (quiet or run))
XMNS run_n supply high vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPS run_n supply vin vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA high hold_n latch vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
XWRUNN run_n vss cparasitic c=20f $ latch output to xmhy and the run inverter
XWVREF vref vss cparasitic c=100f $ vref runs about 400 um past the level comparator to ldo_core
.ends ldo_bias

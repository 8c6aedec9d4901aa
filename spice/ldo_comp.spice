.subckt ldo_comp vout cc nd n1 pg vss

XCC cc cz cap_cmim w=81.6u l=81.6u $ cc 10 pF
XRZ cz nd vss rppd w=1u l=38.8u $ rz 10 kohm
XCM pg vout cap_cmim w=126.52u l=126.52u $ cm 24 pF

* n1 shunt
* it returns to vss rather than vin, so that a rising vin opens xm5 and lifts pg
XCN n1 cn cap_cmim w=30.5u l=30.5u $ cn 1.4 pF, pole of the cc loop below the light-load output pole
XRN cn vss vss rhigh w=1u l=540u $ rn 800 kohm, keeps the cc loop crossing with 50 degrees or more

.ends ldo_comp

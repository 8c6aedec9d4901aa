.include ldo_bias.spice
.include ldo_core.spice
.include ldo_pass.spice
.include ldo_div.spice

.subckt ldo_loop vin vref vout vss vfb inn cc drive pg

XBIAS vin vref vss ibias run ldo_bias
XCORE vin vss ibias vref inn vout cc drive pg run ldo_core
XPASS vin pg vout ldo_pass
XDIV vout vfb vss ldo_div

.ends ldo_loop

.include ldo_loop.spice

.subckt ldo vin vref vout vss

XLOOP vin vref vout vss fb fb vout gate gate ldo_loop

.ends ldo

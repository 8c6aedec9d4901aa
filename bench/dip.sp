ldo supply dip below the working range and back

.include ../spice/ldo.spice
.include fixture.spice

.param iload=1m depth=0 length=10u

* power-up, then a 1 us fall to the dip depth at 150 us and a 10 us ramp back
vin vin 0 pwl(0 0 10u {vdd} 150u {vdd} 151u {depth} {151u + length} {depth} {161u + length} {vdd})
xvref vref 0 bench_vref
xcload vout 0 bench_cload
rload vout 0 {1.2 / iload}
xdut vin vref vout 0 ldo

.tran 0.1u {361u + length} 0 0.1u

.control
save v(vin) v(vout) @n.xdut.xloop.xbias.xmout.nsg13_hv_pmos[ids] @n.xdut.xloop.xbias.xmstart.nsg13_hv_pmos[ids]
run

* reference and start-up device at the end of the record
let iref = @n.xdut.xloop.xbias.xmout.nsg13_hv_pmos[ids]
let istart = @n.xdut.xloop.xbias.xmstart.nsg13_hv_pmos[ids]
let last = length(time) - 1
let iref_ua = 1e6 * iref[last]
let istart_na = 1e9 * istart[last]
echo "iref_ua = $&iref_ua"
echo "istart_na = $&istart_na"

set wr_singlescale
set wr_vecnames
wrdata dip.dat v(vin) v(vout)
.endc

.end

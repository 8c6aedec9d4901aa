ldo start-up on a 10 us supply ramp with a resistive load

.include ../spice/ldo.spice
.include fixture.spice

.param iload=1m

vin vin 0 pwl(0 0 10u {vdd})
xvref vref 0 bench_vref
xcload vout 0 bench_cload
rload vout 0 {1.2 / iload}
xdut vin vref vout 0 ldo

.tran 0.1u 160u 0 0.2u

.control
save v(vin) v(vout) v(xdut.gate) @n.xdut.xloop.xbias.xmout.nsg13_hv_pmos[ids] @n.xdut.xloop.xbias.xmstart.nsg13_hv_pmos[ids]
run
let iref = @n.xdut.xloop.xbias.xmout.nsg13_hv_pmos[ids]
let istart = @n.xdut.xloop.xbias.xmstart.nsg13_hv_pmos[ids]
let headroom = v(vin) - v(xdut.gate)
meas tran iref_end find iref at=160u
meas tran istart_end find istart at=160u
meas tran reference_up when iref=0.25u rise=1
meas tran vin_minus_pg_v max headroom from=0 to=reference_up
let iref_ua = 1e6 * iref_end
let istart_na = 1e9 * istart_end
echo "iref_ua = $&iref_ua"
echo "istart_na = $&istart_na"
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vin) v(vout)
.endc

.end

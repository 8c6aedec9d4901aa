cd /work/main/build/sim/iq_tt/spec/iq/tt_temp_125_vdd_1.5 && stdbuf -oL ngspice -b /work/main/build/sim/iq_tt/spec/iq/tt_temp_125_vdd_1.5/run.sp

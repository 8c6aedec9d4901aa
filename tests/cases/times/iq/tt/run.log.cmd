cd /work/main/build/sim/iq_tt/spec/iq/tt && stdbuf -oL ngspice -b /work/main/build/sim/iq_tt/spec/iq/tt/run.sp

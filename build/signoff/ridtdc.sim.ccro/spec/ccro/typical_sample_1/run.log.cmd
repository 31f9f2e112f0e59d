cd /work/main/build/signoff/ridtdc.sim.ccro/spec/ccro/typical_sample_1 && stdbuf -oL ngspice -b /work/main/build/signoff/ridtdc.sim.ccro/spec/ccro/typical_sample_1/run.sp

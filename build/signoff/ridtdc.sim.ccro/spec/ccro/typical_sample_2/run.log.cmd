cd /work/main/build/signoff/ridtdc.sim.ccro/spec/ccro/typical_sample_2 && stdbuf -oL ngspice -b /work/main/build/signoff/ridtdc.sim.ccro/spec/ccro/typical_sample_2/run.sp

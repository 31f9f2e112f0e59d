cd /work/main/build/signoff/ridtdc.sim.ccro/spec/ccro/typical_sample_7 && stdbuf -oL ngspice -b /work/main/build/signoff/ridtdc.sim.ccro/spec/ccro/typical_sample_7/run.sp

cd /work/main/build/signoff/ridtdc.sim.ccro/spec/ccro/typical && stdbuf -oL ngspice -b /work/main/build/signoff/ridtdc.sim.ccro/spec/ccro/typical/run.sp

cd /work/main/build/signoff/column.sim.leak/spec/leak/tt_temp_70_vdd_3.0 && stdbuf -oL ngspice -b /work/main/build/signoff/column.sim.leak/spec/leak/tt_temp_70_vdd_3.0/run.sp

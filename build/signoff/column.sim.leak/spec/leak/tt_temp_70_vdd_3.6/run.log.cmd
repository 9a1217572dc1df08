cd /work/main/build/signoff/column.sim.leak/spec/leak/tt_temp_70_vdd_3.6 && stdbuf -oL ngspice -b /work/main/build/signoff/column.sim.leak/spec/leak/tt_temp_70_vdd_3.6/run.sp

* ermtrack model_avg: averaged model on an envelope
* ==================================================================
* model_avg.spice   averaged model with its fitted parameters
* ==================================================================
* The bench writes model_params.spice (corner, .model card) and
* model_stimulus.spice (the envelope source venv_src) for each run.
.include model_params.spice
.include model_stimulus.spice

vbat  vbat  0 {vdd}
v18   v18   0 {vdd_ctl}
renv  env   venv_b 50
n1    vbat v18 0 venv_b vout_b etm_fitted

.control
pre_osdi $ROOT/build/model/etm_avg.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n $stop 0 1n
let end_us = time[length(time) - 1] * 1e6
echo "end_us = $&end_us"
wrdata model_avg.dat v(env) v(vout_b) v(vbat) v(v18) i(vbat) i(v18) n1#cf n1#il
.endc
.end

trip_calibration: calibration with a dark offset placed just below the trip of one trim code
.param start_delay=0 inject=0
.include "$ROOT/benches/whole_channel.inc"
.include "$ROOT/benches/step_grid.inc"

* supply
vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* placed offset
iinject pd 0 dc {inject}

.control
tran 0.5n 1.32u
meas tran trim_code find v(trim_readout) at=1.3u
echo "trim_code = $&trim_code"
.endc
.end

* narkick input power at {vdd}, storage held at 1.0 V, 1.2 V strap (row input_power): the pump bench's run,
* which prints pin_uw beside iout_na
.include bench/pump.sp

* integration of every transient that carries the calibration tone
.options method=trap
.csparam tone_tmax=4p

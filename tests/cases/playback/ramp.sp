* egwave playback check of one straight ramp
* ---------------------------------------------------------------------------
* ramp.sp  an input ramp and a played waveform into a capacitor
* ---------------------------------------------------------------------------

.param vdd={{ vdd }} t0={{ t0 }} full={{ full }} hold={{ hold }}

* Input ramp, rise then fall
vpin_a a 0 pwl(0 0 {t0} 0 {t0+full} {vdd} {t0+full+hold} {vdd} {t0+2*full+hold} 0)

* Played waveforms and their loads: a fall in the first window, a rise in the second
vmodel_m m 0 pwl({{ pwl_fall }})
cmodel_m m 0 {{ load }}
vmodel_n n 0 pwl({{ pwl_rise }})
cmodel_n n 0 {{ load }}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
{{ measures }}
quit
.endc
.end

* TEXLO frequency benches' integration step: one method (trapezoidal) and one maxstep for every
* frequency bench (accuracy, supply, trim, the drift block bench) and the stand-in trim's readings.
* The trapezoidal rule reads a resonance w at step h as (2/h)*atan(w*h/2), about -(w*h)^2/12
* low; benches/freq.py corrects every figure with f = tan(pi*f_read*h)/(pi*h), reading h from
* the file tstep.txt that each deck writes beside its waveforms. The step is the longest at which
* the corrected figure at h and at h/2 agree within 3 ppm at tt, ss_cold and ff_hot (one accuracy
* point each, 27 C; README, How a frequency is measured; docs/failures.md).
.param tstep = 7p
.csparam tstep = {tstep}

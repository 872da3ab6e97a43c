* Reference source with a delay step or a frequency step (50 MHz pad driver)
* The pulse of reference_source, drawn from its phase, so the phase can jump or change its rate.
* A delay step must fall where the wave is flat (low or high), or the jump makes an edge of its own.

.subckt reference_source_step ref_in vss amp=0.8 edge=1.5n delay=0 step_time=1 step_delay=0 step_scale=1
* phase in reference periods, scaled by step_scale and shifted by step_delay from step_time
Bphase phase vss V = time < {step_time} ? (time - {delay}) / 20e-9
+ : ({step_time} - {delay}) / 20e-9 + (time - {step_time} - {step_delay}) * {step_scale} / 20e-9
* rising from phase 0, falling from phase 0.5, each edge long
Bcycle cycle vss V = v(phase) - floor(v(phase))
Bopen open vss V = time < {delay} ? 0
+ : {amp} * (v(cycle) < 0.5 ? min(1, v(cycle) * {20e-9 / edge}) : max(0, 1 - (v(cycle) - 0.5) * {20e-9 / edge}))
Rsource open ref_in 50
Cpad ref_in vss 2p
.ends reference_source_step

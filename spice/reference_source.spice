* Reference source for the testbenches (50 MHz pad driver)
* A bench model, not a circuit, so the source, 50 ohm and pad capacitance are plain elements.

.subckt reference_source ref_in vss amp=0.8 edge=1.5n delay=0
* 50 % crossings 10 ns apart, so the pulse width excludes one edge
Vpulse open vss PULSE(0 {amp} {delay} {edge} {edge} {10n-edge} 20n)
Rsource open ref_in 50
Cpad ref_in vss 2p
.ends reference_source

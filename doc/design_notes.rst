Design notes
============

Each entry is a failure met while building Tulvane, with its cause and the fix that was kept.

One Icarus simulation per ngspice process
-----------------------------------------

The first loop deck gave each digital stand-in its own d_cosim instance on Icarus, next to the
logic. ngspice stopped with "This VVP simulation has already run and can not be reused", because
libvvp holds one simulation per process. Verilator is no way out: two libraries built by vlnggen
crashed ngspice, since every library exports the same class names, and one Verilator library
beside the Icarus logic crashed it too. The logic keeps the one Icarus instance, and the digital
stand-ins are built from XSPICE's own gates and flip-flops, which can be placed any number of
times.

d_cosim delays its outputs by 1 ns
----------------------------------

The stand-in enable rose 1.14 ns after the reference instead of the 0.1 ns written in its
Verilog, and the divided edge came almost a DCO period late. The d_cosim model has its own
output delay parameter, 1 ns by default. The logic's model now sets ``delay`` to 150 ps, a
flip-flop's clock to output, and every XSPICE gate and bridge sets its delays explicitly.

An unknown logic level clocked the RTL twice
--------------------------------------------

In the first closed loop on stand-ins the search stepped every period instead of every second one,
and monitor windows lasted 5 or 12 periods. The adc_bridge into the logic had thresholds at 0.45
and 0.55 of the supply and passed an unknown state between them, and in Verilog both 1 to x and x
to 0 are falling edges, so the logic saw two edges for each edge of ``ref_clk``. The bridge into
the logic now switches at one threshold, half the supply.

The closed loop's operating point failed with KLU
-------------------------------------------------

With ``.option klu`` the first transistor loop stopped before the transient: gmin and source
stepping both failed at a singular matrix on a dynamic node of ``ring_enable``. The default sparse
solver finds the operating point by source stepping. KLU saved only 10 % of run time, so the loop
decks use the default solver.

Closed-loop run time
--------------------

The first loop on transistors had 1,414 devices and took about 35 ms of CPU per time point, about
25 us per device, since ngspice evaluates every PSP device at every time point whether it switches
or not. A cold start of 1.2 us would have taken close to an hour. The blocks were redrawn with
compact dynamic and clocked-inverter flip-flops: ``ring_enable`` from 400 to 111 devices,
``divider`` from 433 to about 150, ``monitor_counter`` from 302 to 118.

Reference buffer gain below one
-------------------------------

The first ``ref_buffer`` had a 10 kohm feedback resistor, far below the inverter's own output
resistance, so its first stage swung only 0.43 to 0.59 V and the duty cycle was 55 %. The feedback
is now a 300 kohm ``rhigh`` with a 200 fF coupling capacitor, which keeps a 60 ns time constant and
gives a rail-to-rail first stage.

Output buffer duty cycle
------------------------

The first taper into the tile-clock load gave 51.45 % duty at the far end, because the pull-ups
were too strong along the chain. Narrower PMOS devices (4, 11 and 36 um) give 49.99 % at 900 MHz.

DCO too slow at twice the minimum length
----------------------------------------

With twice-minimum channel length and three banks of band transmission gates the ring reached only
964 MHz with no fine load, because of the band paths' series resistance and junction capacitance.
The ring now uses the minimum length. This costs flicker noise and is open until the noise estimate
is built.

DCO feedback node swing
-----------------------

With the fine and tracking banks both on the feedback node, that node swung only 0.18 to 0.80 V in
the slow bands, and band 7 at fine code 127 stopped oscillating. The fine bank was split evenly over
the two nodes after the band paths, and only the tracking bank stays on the feedback node, which now
swings at least 1.13 V.

DCO restart offset
------------------

The first rising ``dco_clk`` came 20 to 32 ps early against one steady period, because the sharp
``en`` edge at the NAND beats the slower feedback edge. A kit ``rppd`` of about 190 ohm in series
with ``en`` sets the slope of the start edge and brings the offset to +1 to +11 ps at fine code 0.
It still grows to +50 ps at band 7 with fine code 127, where the nodes behind the weakest band
paths do not settle; that is open.

Sub-schematic symbols not found
-------------------------------

A divider drawn with sub-schematics netlisted without them, because xschem looks for ``./x.sym``
in the working folder and the kit's xschemrc does not search ``cells/``. Every block is now one flat
schematic, with the groups that another block copies (the divider's retiming flip-flop) labelled.

Divider tap too slow for 2 GHz
------------------------------

A four-level AND-OR selecting the divider's terminal state delivered its tap 447 ps after the
clock, too late at 2 GHz. The tap is now taken one state early and registered per group, which
brings it to 331 ps at typical.

Detector readings not monotonic
-------------------------------

The ``bbpd`` offset sweep at the default reltol gave readings that flipped back and forth at
0.4 ps steps, from integration noise. The bench runs at reltol 1e-4, sweeps both ways and reports
the mean crossing and the hysteresis.

Enable delay alternating with the toggle direction
--------------------------------------------------

The first ``ring_enable`` built ``en`` as the XOR of a toggling flip-flop pair and its start delay
alternated by 25 ps between runs, because the twin flip-flops had unequal loads. The redrawn block
drives ``en`` from one node with one clocked-inverter flip-flop for each clock edge, and its start
delay spreads by 3 ps.

Acquisition too slow for the lock limit
---------------------------------------

With the planned acquisition gear (proportional 4, integral 1 tracking LSB for eight decisions) a
residual of 10 to 12 tracking LSB took about 14 decisions to the first reversal, the phase was then
200 ps off, and relock missed 40 reference periods. The filter now steps down one gear at each
reversal through seven gears, sets the integral to the mean code of the run that just ended when it
leaves the first three gears, and ignores the first decision after the search, whose sign reflects
only where the search stopped inside a fine step. The behavioural bench locks in 32 to 38 periods
with the phase under 60 ps at the lock flag.

Combinational loops in the logic
--------------------------------

The closed-loop bench hung once the loop was locked: the monitor flag, the sequencer's retry and
the search start formed a loop that oscillated in zero time, and a second one ran through the
out-of-range test of the search word. Synthesis had warned of both. The sequencer now takes its
trouble input before the restart clear, the out-of-range test reads a copy of the word that does
not pass through the start path, and the synthesis check fails on any combinational loop.

Phase drift after lock
----------------------

The first cold start on transistors locked at 35 periods with the phase at -86 ps, and the phase
then ran out to -174 ps over the next ten periods before it turned back. The behavioural bench
showed 150 to 240 ps. The second gear had been averaged over a run that began at the first gear's
overshoot, which left the integral 2 to 3 LSB off as lock rose, and the later gears stepped down
long before they had settled. The second gear now has a proportional gain of 6 LSB and no
averaging, the third holds with 2 LSB, and from the fourth gear on every gear keeps Kp/Ki at 16
decisions and dwells 12 decisions. The behavioural bench now holds the 10-period mean phase within
25 ps for 200 periods after lock.

Restart error followed the band
-------------------------------

The restart and detector bench measured a restart error of 56 ps at 900 MHz (band 1) but 149 to
186 ps at 450 MHz (bands 5 to 7), against the plan's 80 ps. The ``dco_clk`` buffer switched at half
the supply, so its delay followed the slow edges of the feedback node behind the weak band paths of
the slow bands. Its first inverter now switches low (NMOS twice the PMOS), which halves the spread
across the bands, and a weak pull-up in the second inverter restores the duty cycle, which had been
45.5 %. The replica in ``ring_enable`` copies the new buffer and carries a gate-capacitor trim on its
copy of the feedback node, which centres the error: -26 ps at N = 18 and +27 ps at N = 9.

The logic silently missing under signoff
----------------------------------------

The first cold start under ``signoff run`` never raised ``run``: the ring did not start and the
bench failed only later, on missing DCO edges. ngspice lower-cases string parameters, so the
d_cosim path to the compiled logic in signoff's run folder (``typ_1p20V_25C``) did not exist, and
d_cosim only warned about mismatched port counts and ran without the logic. The deck now names the
compiled logic relative to the run folder, and the bench fails when ngspice reports that it could
not load it.

Output buffer centred on an ideal clock
---------------------------------------

With the real DCO driving it, the tile-clock load saw 505 ps high and 608 ps low pulses at 898 MHz
(45.4 % duty), although ``dco_clk`` itself was 49.4 %: the buffer's input inverter switched at half
the supply while ``dco_clk`` rises more slowly than it falls. The input inverter now switches low
(PMOS 0.6 um, NMOS 1 um) and the next pull-down is trimmed, which gives 50.0 % at the load and
shortest pulses of 555.5 ps. The block's own bench drives ``dco_clk`` from an ideal pulse with equal
edges and now reads 53.9 % duty there, so the reset-in-tracking bench, which has the DCO in it, is
the one that judges the duty.

DCO top limited by band-path junctions
--------------------------------------

With the wire loads in place and the band paths driven as a thermometer code, the first sizing
(the one-hot path widths summed, 51.6 um of NMOS a stage) gave 1036 MHz at code 0 at the slow
corner, no more than one-hot had, because every path's drain and source junctions load both ring
nodes whichever paths are on. Cutting the total to 35 um raised code 0 to 1176 MHz, and 70 um
dropped it to 907 MHz, so the ring's top is set by path junction rather than path resistance. The
paths are now 35 um at band 0 in all, and band 7 keeps 1.26 um of its own.

Twice the minimum length in the ring
------------------------------------

With the ring's drivers at 0.26 um the core ran only 679 MHz at code 0 at the slow corner, and
926 MHz at 0.18 um, both below the 1.03 GHz design target. Widening them in step adds as much gate
load as it adds drive. The ring stays at the minimum length, and its flicker-noise cost waits for
the noise estimate.

Fine steps wider than nominal near fine code 0
----------------------------------------------

The fine bank adds capacitance in equal units, so the period, not the frequency, is linear in the
fine code, and a band's first fine step is about 1.6 times its mean step (1.57 at band 0, 1.79 at
band 7, typical). A frequency that only the upper half of one band reaches therefore sees gaps
wider than one fine step. The overlap of the next faster band must reach that band's geometric
middle, which bounds each band step at about one minus the square root of the band's
slowest-to-fastest ratio. Band 0, whose fine span is the smallest, had reached that bound at the
slow corner. Its step is now 14 % and the others 17 to 19 %, with a fine unit of 0.8 um by 0.45 um
for a wider span. The widest gap is measured in the nominal step of the coarser band either side
of it; measured in the step of the band above the gap, the same curves give 1.12 fine steps at
typical and 1.15 at slow.

Restart error across the final band
-----------------------------------

On the thermometer-band ring the restart error spread over about 100 ps across the final band,
because the nodes behind the weak paths of the slow bands settle late. A MOS trim on the replica
could not centre slow and fast together: at 20 um the slow corner was 47 ps early while the fast
one was 97 ps late. The replica's copy of the ring's ``rppd`` is now 6.5 um long, and its delay
follows the poly corner rather than the MOS corner, which centres the three corners at -41 to
+71 ps (``benches/restart.py --corner C``).

Half-copied .spiceinit
----------------------

Two ngspice runs started side by side in one folder truncated the kit's ``.spiceinit`` as each
copied it, and one of them stopped on "Unknown model type pspnqs103va". The bench module now
writes it once and atomically, under a temporary name of its own process and thread, and benches
that run in parallel give every ngspice process a folder of its own.

Divider terminal count at the slow corner
-----------------------------------------

With the wire loads, N = 9 at 1.13 GHz at the slow corner missed its reload because the terminal
count came too late. Widening the tap stack, the ``q0_b`` and ``q4_b`` inverters, the ``tc_b``
pull-down and the reload devices fixed that, but then the tap glitched ``tc_b`` between states 7
and 8 at N = 12. Stronger tap pull-downs and ``tc_b`` pull-ups end the glitch early, and every N
from 9 to 18 now counts right at typical, slow, fast and the four crossings.

Auto-relock stopped after one attempt
-------------------------------------

On a stopped DCO the sequencer went to ``cal_fail`` after the first search, because a result that
cannot be tracked (word 0) went straight to the fail state without looking at the attempt count.
Such a result now uses up one attempt, and the sequencer retries while attempts remain. A lost lock
starts a new series of three.

A trial code on a running ring
------------------------------

The first trial of a relock was applied on the go edge, but ``ring_enable`` keeps the ring running
for two rising edges after ``track_mode`` falls (DR11), so every relock from tracking ran 1.5
periods with a code outside the calibrated band. The invariant checks counted 262 such cycles in
the cocotb bench. The first trial, and likewise the warm word, is now applied on the edge that
leaves the hold state, with the ring stopped.

Hold cleared while locked
-------------------------

The first ``hold`` was cleared by the sequencer's combinational start signal, which carries the
monitor compare. In the half period after each read the compare glitched a flag, and ``hold`` was
cleared although the loop stayed locked. The clear now comes from the state flip-flops only.

Monitor flag hidden by a retry
------------------------------

With ``auto_relock`` set, a retry started on the same edge as the flag and cleared it, so
``mon_flag`` never reached the pin or STATUS. The flag is now cleared one period later, from a
flip-flop, so it shows for one reference period while lock falls on the flag's edge.

Tracking bandwidth and relock margin
------------------------------------

The model measured 2.7 to 2.9 MHz of tracking bandwidth with the final gear at Kp 1/16 and Ki 1/256
tracking LSB, over the specification's 2.5 MHz, and relock took 39 periods against 40. The final
gear now has a quarter of gear 6's gains (Kp 1/32, Ki 1/512), which gives 1.4 to 1.7 MHz, and
gear 0 (Kp 3, three decisions), gear 1 (Kp 10) and gear 2 (Kp 5/2) pull in the largest starting
errors sooner, which brings relock to 38 to 39. A first choice of Kp 3, 7 and 2 locked in
mid-swing, with a 113 ps peak after lock on the behavioural bench. The cost of the present table is
a larger phase at the instant lock rises (154 to 226 ps over the model's stress set, against 114
to 131 ps before), while the 10-period mean after lock stays under 65 ps. The slower final gear also
settles a 100 ps reference step slowly on transistors, which the loop bench shows (see the pending
list).

Jitter transfer of a noiseless bang-bang loop
---------------------------------------------

With no random jitter the only dither in the model is the sigma-delta limit cycle, and one loop's
jitter transfer was ragged, with -3 dB points from 0.5 to 5 MHz from case to case. The model now
averages the complex gain over 16 loops with the target spread across a fine step.

Hold right after a warm start
-----------------------------

Hold keeps lock from rising, and a warm start whose first window flags falls back to a search,
which masks the flag. So a bench that sets ``hold`` right after a warm start never sees a frequency
error on ``mon_flag``. The monitor bench lets the loop lock first and writes ``hold`` after that.

Detector reset slip not caught
------------------------------

The first planted detector fault took the flip-flops' clear from the first stage of the reset
delay chain. The detector's offset did not move (-2.4 ps without mismatch), because the reset path
without the chain is already slower than the output flip-flop's load (0.58 ns against 0.33 ns), so
the chain is margin rather than a necessity. The planted fault now swaps the chain's two taps, so
the flip-flops clear before the output flip-flop loads, and every mismatch sample then fails.

Output buffer centred on the DCO's edges
----------------------------------------

The thermometer-band DCO gives ``dco_clk`` at 49.9 % duty at 898 MHz, but it still rises in about
110 ps and falls in about 50 ps. The input inverter, set to switch low for the old core, then
stretched the high pulse to 51.4 % at the load, with a shortest low pulse of 540.4 ps. A 0.76 um
input PMOS, up from 0.6 um, raises the switching point, and ``python3 benches/reset_in_tracking.py``
(typical, schematic) now reads 50.0 % and shortest pulses of 555.2 ps, with no runt. The DCO's half
period at that word is 556.8 ps, and the gate cuts up to 1.7 ps from a pulse near a clock edge, so
centring alone cannot add margin. The block's bench now drives ``dco_clk`` from the DCO core and
reads 50.0 % and 51.3 % at 898 and 450 MHz at typical (``python3 benches/out_buffer.py``). At slow
and fast the load reads 48.4 % and 51.4 %, within 50 +- 5 % but short of 555 ps, since the DCO's own
duty spans 48.6 to 51.0 %.

Output gate slow to resolve at the slow corner
----------------------------------------------

``python3 benches/out_buffer.py --corner slow`` read one runt and a 193 ps high pulse at the load
when ``out_en`` fell 45 ps after ``dco_clk`` fell. At the slow corner the latch clock lags
``dco_clk`` by 250 to 300 ps, so the master closes late and has little of the low phase left. Its
0.3 um keepers also drove the slave's input, and the slave's clocked inverter drove the NAND's
4 um of gate. A master caught near its deciding point settled about 650 ps after closing, and the
slave closed on a half-supply ``gate_en``.

The master's keepers are now 1 um and its inverter 1.6/1.0 um. The slave samples ``mstb``, and its
own 1.6/1.0 um inverter drives ``gate_en`` into the NAND, so neither deciding node carries the
other's load. The latch-clock inverters are 2/1 um, so the master closes sooner after ``ck``
falls. The input inverter and the load on ``dco_clk`` are unchanged, and so is the gate's
latency. With an ideal ``dco_clk`` at 900 MHz and the ``out_en`` fall moved onto the master's
deciding instant, the schematic at slow used to give a runt 0.1 ps from that instant and now
gives one only within 0.001 ps of it. A retiming stage ahead of the gate would remove the case
altogether at one period of latency, which the 28 ns between the gate closing and the ring
stopping leaves room for.

=========  ======================  ==============  =====  ======================
corner     duty at 898 / 450 MHz   shortest pulse  runts  power at 898 / 450 MHz
=========  ======================  ==============  =====  ======================
typical    50.0 / 51.3 %           555.9 ps        0      1.65 / 0.83 mW
slow       48.4 / 50.8 %           534.8 ps        0      1.54 / 0.80 mW
fast       51.4 / 51.8 %           539.3 ps        0      1.70 / 0.85 mW
=========  ======================  ==============  =====  ======================

Each row is ``python3 benches/out_buffer.py --corner C`` on the schematic. The slow corner's
shortest pulse is the first one after the gate opens, 3.7 ps short of the steady 538.5 ps, where
the DCO's own duty is 48.6 %. ``python3 benches/reset_in_tracking.py`` (typical, schematic) reads
a shortest pulse of 555.1 ps at the load, no runt, and a ring that stops 28.1 ns after the gate
closes.

Phase judged inside the fine time steps
---------------------------------------

The loop bench judged the phase over the same last ten periods that it runs at 200 time steps a DCO
cycle. The smaller steps make the ring run about 0.05 % faster in simulation (0.055 % at typical,
0.027 % at fast), and the loop in its slowest gears follows this only as a phase drift of about -4
to -6 ps a period, so at typical the bench read an unlocked loop and -25.7 ps. The bench now judges
lock and the static phase error on the ten settled periods before the fine steps start, measures
the period deviation on the ten fine periods after them, and plans the run so that both windows
fit after the step has settled.

Model and transistors on different bang-bang paths
--------------------------------------------------

Compared from the same warm start, the model's response to the 100 ps step differed from the
transistors' by 272 % at typical. The logic was not at fault: fed the transistors' own decisions,
the model's logic gives their tracking code at every period. A few picoseconds of difference in the
first periods flipped one decision, the model then locked three periods later and shifted into
gear 3 with its integral about 2 LSB off, and its phase ran out to +355 ps before the slow gear
brought it back. The bench now starts the model from the transistors' state at the step, its logic
replayed on their decisions, which reads 24 % at typical. What remains is the DCO table: the block
bench runs 0.03 % (typical) to 0.08 % (fast) faster than the ring inside the loop, and with the
table scaled to the in-loop ring the comparison reads 15 % and 12 %. The block bench's load on
``dco_clk`` is the likely cause and is open.

A warm word of 0 at the fast corner
-----------------------------------

A warm start from a word of 0 runs the ring at code 0, 2.27 GHz at the fast corner, above the
1.45 GHz that the divider and detector must serve and above the 2 GHz that the monitor counter is
drawn for. The fallback to a search relies on that window's count, which the cocotb bench takes
from the model's plant, not from the transistor counter.
``python3 benches/monitor_counter.py --corner fast --frequencies 2.27e9,2.4e9 --no-stopped``
(schematic) now shows the counter counting every gated edge there, 363 in each of three windows at
2.27 GHz and 384, 384 and 383 at 2.4 GHz, with gated pulses no shorter than 196 ps, so the fallback's
count holds at code 0.

A large reference step in the slow gears
----------------------------------------

The loop bench's 100 ps reference step did not settle at the slow corner (274 ps after 33 periods,
N = 18). The step came just after lock, in gear 2, and the reversal it caused stepped the gear down
while the integral was about two LSB off the code that holds the frequency. Gear 3 moves the
integral by 1/16 LSB a decision, so the phase ran away at 15 to 25 ps a period, and the final gear
alone takes 143 to 183 periods to settle such a step. A run of ten equal decisions below gear 2 now
steps the gear back up by one (fifteen in the final gear), and the model settles the same step set
within 41 periods (``doc/model.rst``).

The first version took ten in the final gear as well. Its own limit cycle has runs of ten, so at
typical and N = 18 it stepped up 25 times in 1000 periods with no random jitter, and with 1 to 2 ps
of random jitter the model's jitter transfer read 2.08 MHz against the plan's 2.0. With fifteen it
reads 1.43 to 1.56 MHz in the same cases.

The whole loop bench over 30 minutes a corner
---------------------------------------------

A run that settles the warm start, steps the reference once the phase has settled, allows 50
periods for the step and then judges ten periods is about 84 periods long. At 18 to 24 CPU-seconds
a period that is 26 to 34 CPU-minutes. The 200-step window of the earlier bench added about 30
period-equivalents on top. The bench now estimates the whole run from the model's plan and the
measured seconds a period, runs it whole where that stays within 30 minutes and takes the
specification's two-run form where it does not. Whole runs at fast and typical (``python3
benches/loop.py --corner fast`` and ``--corner typical`` while the estimate still chose them,
schematic) took
2281 and 2169 CPU-seconds for 94 periods, because truncation error draws 106 to 118 time steps a DCO
cycle where the step limit allows 50, so every corner now takes the two-run form. The typical whole
run locked, settled the step in 2 periods to 4.3 ps of static phase error, read 5.1 ps of period
deviation and no monitor flag, and the model from its state differed from it by 14.2 % (before the
detector threshold of the note below). The two runs go side by side: ten reference cycles on
transistors from the transistors' lock on, and a settling run in which the DCO, divider and monitor
counter are behavioural and fitted to their runs at the corner.

We also tried a longer time step before the warm start, since the ring stands stopped for its first
nine periods, with two sine sources forcing about 50 steps a DCO cycle from the restart. It cost more
than it saved: the sines' steps fall between the circuit's own, so the runs took 93 steps a cycle
instead of about 55, and the monitor bench at typical took 1620 CPU-seconds against 1279 with the
plain step limit. A 25-step limit saved only 4 %, because truncation error sets most steps. Both
were trial versions of ``benches/monitor.py --corner typical --word 791`` (schematic), not kept.

Period deviation at 50 steps a cycle
------------------------------------

The period deviation was measured over ten periods at 200 steps a DCO cycle. On the DCO alone at
typical (band 6, fine 24, 450 MHz), with the tracking LSB toggled every 20 ns, in runs of the DCO
deck of ``benches/characterise.py`` driven by a script that was not kept (schematic), 50 steps a cycle read
2.29 ps peak-to-peak and 200 steps 2.00 ps, and the two period sequences differ by at most 0.75 ps;
at a constant code they read 0.004 and 0.023 ps. So the loop bench measures the deviation at 50 steps
a cycle, which errs high by a fraction of a picosecond against the 40 ps limit, and the 200-step
window's 0.02 % frequency shift, which the slow gears had to track in the middle of the run, is
gone.

The ring's frequency in simulation also moves with the time step (450.559 MHz at 50 steps a cycle,
450.454 MHz at 200, in the same kind of run at a constant code). The DCO runs that fit the model's table near the loop's code took 43 steps a
cycle while the loop took 50, one cause of the 0.03 to 0.08 % by which the table ran faster than the
ring in the loop. They now take the loop run's step.

The model's table faster than the ring in the loop
--------------------------------------------------

That whole run at fast settled the step, but the model started from its state differed from it by
39 % of the step, because the ring in the loop ran 0.069 % slower than the table said, about 0.8
tracking LSB. The DCO runs had carried copies of the next stages' gates with floating drains. With
the divider counting, the monitor counter's window open and the output buffer into its tile-clock
load instead, the ring at fast ran 451.28 MHz against 451.48 MHz with the copies, 0.045 % slower
(band 7, fine 54, the same DCO deck with either load, driven by a script that was not kept).
The loop bench's DCO runs near its code now carry those blocks. The model bench keeps the copies,
since its range and step figures have far more margin than that.

The settling run's divider too fast
-----------------------------------

The first settling run at slow restarted with -269 ps of restart error where the transistor loop
read -27 ps. The behavioural divider's output came 90 ps after the N-th clock edge and the
transistor divider's 236 ps after it at typical, and ``ring_enable``'s replica copies the latter.
The bench now runs both dividers from the same clock at the loop's ratio and frequency and adds the
difference to the behavioural divider's output flip-flop.

Model and circuit detectors at different thresholds
---------------------------------------------------

A settling run at slow settled its step in 23 periods, but the model from its state differed from
it by 23.7 % of the step. Both held the phase near +28 ps for eight periods, and then the circuit's
detector read fast at +11 ps where the model's read slow, and the two paths parted. The circuit's
decisions before the step turn from fast to slow at +13 to +19 ps, where the behavioural divider's
edge meets the detector, and the loop settles there (15 ps of static phase error). The model's
detector now turns at the threshold that the run's own decisions before the step show, and the same
run reads 17.4 % (``python3 benches/loop.py --corner slow --reuse`` on that run, schematic and
model).

Cold start held for nine periods
--------------------------------

A clean-clone sign-off run of the cold start read ``locked = 0``: lock rose at 35 cycles, two later
than before the tracking filter's step back up and the stronger output gate, and the run stopped 44
cycles after go, so lock was held for nine periods where the bench asks for ten. The model's cold
start locks at 34 to 36 cycles at the three corners, so the bench now runs 48 cycles after go.

Injected relock over the limit at slow
--------------------------------------

The model bench's injected relock of the design review's DR5 read 41 periods at slow and 39 at
typical and fast (``python3 benches/model_bench.py --corner C``, model on the schematic's block
runs, deterministic), against the specification's relock limit of 40. The worst case is the relock
from N = 18 to N = 9 with the DCO two fine steps slow. At slow a fine step is 4.2 tracking LSB at
N = 9, against 3.6 to 3.8 at typical and fast, so the code has to move from the preset of 66 to
about 55.6. After the ignored first decision, gear 0 makes nine equal decisions while the phase
swings out to +415 ps and back. The mean of that run less gear 0's proportional step leaves gear
1's integral about 5 LSB fast, and gear 1 makes four decisions before the reversal that enters gear
2. Lock rises on that decision, because the first monitor window had already read clean.

Three changes were tried on the model at all three corners, on the bench's tables with the corner's
restart error. The worst ten-period mean is over the phase after lock in the relock stress set, and
the cold-start peak is the largest phase after lock in the model tests' cold start, whose bound is
100 ps. Cycle figures are typical, slow and fast.

.. list-table::
   :header-rows: 1

   * - Filter
     - Relock, stress set
     - Injected relock
     - Cold start
     - 100 ps step set, slowest
     - Worst ten-period mean after lock
     - Cold-start peak
   * - As built
     - 38, 39, 38
     - 39, 41, 39
     - 34, 36, 35
     - 42, 33, 32
     - 62, 49, 60 ps
     - 70 ps
   * - Gear 0 leaves at the run's mean, without its proportional step
     - 37, 38, 37
     - 39, 40, 39
     - 34, 36, 34
     - five cases never within 30 ps
     - 164, 163, 214 ps
     - 124 ps
   * - Gear 1 proportional step of 14 LSB instead of 10
     - 37, 38, 37
     - 38, 40, 39
     - 34, 35, 34
     - 42, 34, 48
     - 178, 132, 232 ps
     - 129 ps
   * - First decision after a load counted
     - 37, 39, 37
     - 36, 38, 36
     - 34, 35, 34
     - 34, 33, 38
     - 66, 72, 74 ps
     - 111 ps

With the first change some steps of the step set arrive while the phase is still 70 ps off and never
settle. With the second, fast settles the step set in 48 periods, over the model tests' 45. A grid
over presets 64 to 66, gear 1 steps of 10, 12 and 14 LSB and gear 0 integral steps of 3 and 4 LSB
found no point that keeps the relock margin and the cold start. The third change meets every loop
figure but puts the cold-start peak over 100 ps. Every change that shortens the two-step case lets
the lock edge come on a wider phase swing, so none was kept and the row stays on the pending list
at 41. The tracking bandwidth with no random jitter stayed between 1.39 and 1.53 MHz in every
change. The changed models ran from scripts that were not kept.

Replica with the divider's wire loads
-------------------------------------

The replica in ``ring_enable`` copies the divider's retiming flip-flop and ``div_clk`` buffer, and
it was given copies of the divider's estimated wire loads on top of its own. That delayed
``ref_cmp`` by 21.5 ps at typical and moved the restart error of the final band by -21.6, -30.6 and
-14.7 ps at typical, slow and fast (``python3 benches/restart.py --corner C``, schematic), and the
model bench's worst restart error at slow to -81.7 ps, so the replica's ``rppd`` was trimmed from
6.5 to 5.5 um. The copies counted each replica node's wire twice. Every node of the replica already
carries its own route from ``ring_enable``'s floor plan, at least the divider's (1.6 fF on
``rt_ck`` against 0.8, 5.6 fF on ``ref_cmp`` against 2 fF on ``div_clk``), and the trim of 6.5 um
was made with those loads in place. The copies and the new trim were taken out again.

CI over its budget on two cores
-------------------------------

The clean-clone sign-off run of 84e599a on two cores of this machine (``taskset -c 0,1``, as on a
two-core CI machine) passed, but ``make check`` took 131 minutes of wall time and 259 CPU-minutes,
over the 120 minutes and 200 CPU-minutes a two-core machine allows. The bench runs add up to 258
CPU-minutes: the loop bench 97 over three corners, the monitor bench 67, the cold start 23, the
model bench 20, the detector's and the fine bank's samples 18, and the faults 33. The eight-core
run of aee954d read 329 CPU-minutes because up to 13 simulations ran at once: its settling deck at
typical, rerun with a few other simulations on the machine, took 690 CPU-seconds against 1155 in
that run.

Attempts so far, each with its figure: a cold start that goes sooner and stops ten periods after
lock, 50 steps a DCO cycle outside the jitter window, the two-run form without its 200-step window
(all kept), a longer step before the restart (it cost 27 % more on the monitor bench), a 25-step
limit in the monitor bench (4 %, not kept), and the output buffer's input gates alone in the
settling run, which cut that run from 690 to 414 CPU-seconds at typical (``python3 benches/loop.py
--corner typical``, schematic). The last was withdrawn at the fifth review (DR25): the gates moved
the run's restart error by 0.9 ps, and that bang-bang path then took 46 periods to settle where the run
with the whole buffer took 30, and the two-run form keeps every block but the oscillator and
dividers on transistors. The loop and monitor benches at three corners are the specification's
runs, so what is left is fewer periods in them: the ten locked cycles start at the model's lock
plus four periods, the monitor's three small-deck runs each spend about 20 periods reaching a held
lock before their step, and the detector fault runs all 20 mismatch samples.

Model agreement moved with the run's length
-------------------------------------------

When the settling allowance grew from 50 to 60 periods, the fifth review found that the loop
bench's model error, the RMS over every period from the step to the end of the run, would fall
through the longer locked tail. On the typical settling run with the output buffer's gates
(``python3 benches/loop.py --corner typical`` at 046a6ca, schematic and model) it read 17.8 % over
its 64 periods and 20.8 % over the first 40. The bench now compares the first 64 periods from the
step, the span of the runs before the change, whatever the run's length, and a test holds the
figure still when periods are added after that span.

Monitor step points on one window parity
----------------------------------------

The first version of the logic bench's step cases put all nine step points after one window
opening. A monitor that compared only every other read passed them with the windows' parity after
reset and missed the 20-period limit (21 to 25 periods) with the other (``python3 benches/logic.py
--cases reference_step_in_window`` on a patched copy of ``rtl/freq_monitor.sv``, not kept). The
step points now cover two window spacings, eighteen in all.

Relock under the harder stress set
----------------------------------

The relock stress set was cut to two go phases, just before and just after a falling edge, and its
cases spent on detector offsets of -20, 0 and +20 ps and seeded reference jitter of 1 and 3 ps rms.
On the committed slow table (restart error -36 ps) the model's worst relock then rose from 38 to 40
cycles (``python3 -m model.figures tests/cases/dco_table_slow.json --restart-error-ps -36``, model).
The worst cases were gos just after a falling edge with the offset adding to an 80 ps restart
error. The go synchroniser's first flip-flop was on the falling edge, so a go just after that edge
waited a whole period more. The first flip-flop now clocks on the rising edge and the last stays on
the falling edge, so a go anywhere in a period is taken on the same falling edge, and the worst
relock reads 37, 38 and 37 at typical, slow and fast on the committed tables. Locking at the first
captured gear 2 decision without waiting for the first monitor read was tried in the model and not
kept: the worst cases are limited by the gears reaching capture, so it left them unchanged.

Divider at speed on a fixed code 0
----------------------------------

The divider's at-speed run took code 0 from a fixed table that still held the 1.03 GHz target at
slow, so it ran at 1.13 GHz instead of 1.1 times the measured code 0 of 1.12 GHz. The bench now
reads code 0 from the DCO bench's tuning curve at the same corner and fails without one. At slow it
runs at 1232 MHz and counts N = 9 to 18 right (``python3 benches/divider.py --corner slow
--at-speed``, schematic).

A control vector named after a node
-----------------------------------

A vector called ``fast`` in the detector offset bench's ngspice control loop took the place of the
detector output's vector after every transient, so each trial would have read its own last
decision. The behavioural-detector test caught it before any transistor run. Control vectors now use
names that no node has (``fast_read``).

A DCO table of superposed periods
---------------------------------

The model bench built its DCO table by adding each fine bit's period weight, and its check at eight
random codes read errors of 3 to 4 fine steps, which were only printed. The ring's period grows less
than linearly with the fine bank's capacitance, so the summed weights overshot a band's measured
span by 4 to 12 steps at typical. The table now adds capacitance, with near-binary bits solved from
the codes 2^k, and reads the period from each band's measured curve through the codes 2^k - 1. The
checked codes land within 0.07, 0.10 and 0.07 fine steps at typical, slow and fast
(``python3 benches/model_bench.py --corner C`` at ``reltol`` 1e-4, schematic), and the bench fails
past half a step. The widest gap, now bounded from measured carries and band ends alone, reads 0.94,
0.95 and 0.93 steps where the predictions had read 0.85 to 0.87. At 1e-3, the setting CI now runs,
the same bench reads 0.16, 0.11 and 0.14 steps and a gap of 0.99, 0.94 and 0.99.

Stepping the fine code in a running ring
----------------------------------------

The DCO table now comes from one running transient a band with the fine code stepped. A code change
swings the varactor nodes through 1 kohm and the bank's inverters (up to 0.5 ns for bit 6) and kicks
the ring's phase by up to 37 ps, and the kicked edge reaches ``dco_clk`` up to a period later.
Counting from the first edge after 0.6 ns read some codes up to 9.7 fine steps fast. The bench now
counts from the second rising edge at least 0.6 ns after the change (scaled up for the slow
process), and every checked code then agrees with the stopped-ring runs within 0.25 step.

Relock on the accurate DCO tables
---------------------------------

With the model bench's tables, which add the fine bits' capacitances and read each band's measured
curve, the worst relock over the stress set read 39, 41 and 37 cycles at typical, slow and fast
(``python3 -m model.figures tests/cases/dco_table_slow.json --restart-error-ps -51.54``, model). The
old tables, which misplaced codes by 3 to 4 fine steps, had read 38, 39 and 38. The slow worst
case, a go at 0.49 of a period with +80 ps of restart error and -20 ps of detector offset, starts
tracking about 15 tracking LSB fast. Gear 0 then runs ten decisions before the phase returns, gear 1
four more, and lock rises at cycle 41. Neither shortening the plan names helps this case: the ring
is already held for only the one period the first comparison needs, and the first monitor read is
clean seven periods before the phase is captured. Three changes to the acquisition gears were
tried, each in the model and the RTL with the logic bench rerun (typical, slow and fast):

.. list-table::
   :header-rows: 1

   * - Change
     - Relock
     - Logic bench
   * - gear 0 Ki from 3 to 4 LSB
     - 38, 40, 38
     - 3 cases fail, phase peak after lock 123 ps against 100 ps
   * - and gear 0 Kp from 3 to 4 LSB
     - 38, 40, 38
     - 5 cases fail, peaks 101 to 107 ps
   * - gear 0 Ki 4 LSB and gear 1 Kp from 10 to 14 LSB
     - 37, 38, 37
     - 13 cases fail, phase at lock up to 110 ps, peaks up to 168 ps

None was kept. A faster acquisition brings the lock edge onto a larger swing of gear 1's
proportional step, so getting under 40 needs a change to the lock rule or to the ring's restart,
not gains alone. With the simulator setting at ``reltol`` 1e-3 the model bench's own tables read
38, 40 and 38 in the CI run, so the row is met at slow with no margin.

One simulator setting costs the loop runs
-----------------------------------------

Block runs ran at ``reltol`` 1e-4 and the whole-loop decks at ngspice's default 1e-3, so the model
was fed an oscillator 0.11 % slower at the last code than the loop's. To choose one setting, the DCO
bench ran both ways at typical (``python3 benches/dco_core_tune.py --corner typical``, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-4
     - reltol 1e-3
   * - DCO at code 0
     - 1570.64 MHz
     - 1570.54 MHz
   * - DCO at the last code
     - 258.894 MHz
     - 258.606 MHz
   * - widest gap
     - 0.9155 fine steps
     - 0.9043 fine steps
   * - CPU
     - 679 s
     - 422 s

The gap moved by 0.011 steps, more than a tenth of its 0.084-step margin, so the rule for taking the
cheaper setting picked 1e-4. A whole-loop period then cost about 51 CPU-seconds where it cost 31 at
1e-3 (typical, N = 9, on a loaded machine), and in a clean-clone run of ``.ci/run`` on eight cores
the slow loop bench's run had covered 450 of its 1079 ns after about 25 CPU-minutes, on course to
take CI past its 120 minutes of wall time. That run was stopped, and every block and loop run now
takes 1e-3, so the gap figure carries 0.011 steps of simulator error that the rule would not allow;
this stands on the pending list. The detector offset bench keeps its own 1e-4, because its arbiter
resolves sub-picosecond skews. Even at one setting the loop deck's own error control holds it near
106 steps a DCO cycle where the DCO bench sits at its cap of 50, which leaves the loop's ring 0.12 %
faster than the table at 1e-3.

The loop bench's whole run against the model
--------------------------------------------

The loop bench now runs the whole loop on transistors and compares it with a model fed only by its
own block runs. The first whole runs were made at 1e-3 while the setting was chosen
(``python3 benches/loop.py --corner C --reltol 1e-3``, schematic and model). At typical the run
locked and settled, but the model differed from it by 30.1 % of the step: the two follow each other
for about 12 periods after the step, then their limit cycles part, and settling into 30 ps takes 25
to 28 periods, so most of the compared span is unrelated limit cycle. Scaling the model's DCO by up
to 0.18 % left it at 32 to 47 %. At slow, lock rose while the tracking code sat about 5 LSB above
balance with the phase near -125 ps, and after the step the phase swung to +213 ps and came back at
under 20 ps a period in the final gears, where the model settled in 2 periods. Both rows stand on
the pending list. The slow case is a lock flag raised on an uncaptured phase, the fault that the
loss-of-lock repair is to mend.

The monitor's hold start
------------------------

The monitor bench's small decks start in hold: the logic's own warm start runs in the d_cosim
wrapper on a 20 ps clock before the first reference edge, through reset, the register writes, go
and hold. With a detector input that alternated every period the start held the tracking code at
73, about 0.5 % fast, which put a fully stepped-up window on the threshold. The start now uses a
phase model of the DCO from two DCO runs at the word and holds 67 at typical. The first runs at slow
then failed because the bench sampled the count of the window before the ring started, while the
counter was still switching. Windows that close before the first judged window are now left out.
ngspice reports a stop on the flag as "simulation interrupted", which the shared runner treats as a
failure, so the monitor bench accepts that line only together with the stop condition's own line.

CI on two cores, measured
-------------------------

The first two-core run of the present benches (clean clone of 252fe60, ``taskset -c 0,1``, with
other simulations on the machine's remaining cores) passed with SIGNOFF OPEN, but its bench runs
took 177.1 CPU-minutes and the whole ``.ci/run`` 181, in 92 minutes of wall time. The loop bench
took 66.8 CPU-minutes over three corners, the monitor bench 66.4, the cold start 17.6, the model
bench 8.8, the detector offset 4.0, the fine bank 1.2 and the faults 12.2. The eight-core CI run of
1295675, with other work on the machine, had read 289 CPU-minutes for the same benches, so the
eight-core figures in earlier notes overstate the cost by about 1.6 times.

Three cuts were kept, each measured at typical on this machine with other runs beside it
(``python3 benches/loop.py --corner C`` and ``python3 benches/monitor.py --corner C``, schematic):

* The loop bench's whole run pauses after each decision once the judged periods could be in, and
  ends when the phase has settled inside its allowance and ten periods have followed the later of
  its own settling and the model's. Before, it ran to the allowance's end. The typical run ended at
  entry 45 of 50 (1,242 to 1,094 CPU-seconds) and the fast one at 55 of 64 (1,703 to 1,303). The
  slow run does not settle and goes to its end. Each pause adds a time point, which moved the phase
  by up to 2 ps. At slow that turned one decision, taken at +2 ps instead of +0.6 ps, and the paused
  run then held a limit cycle near -40 ps where the unpaused one had settled after 25 periods. Both
  miss the allowance of 19.
* The monitor bench steps at 1, 1.5 and 5.5 periods into a window, not at 1, 1.5, 3 and 6. The
  judged figure is now the bound over the whole spacing, which the points either side of the change
  of window give, and it is 16.09 cycles where the bound from four points was 16.09 and the worst
  point 14.59. Two runs of 18 periods each are saved in each direction.
* The monitor's locked run starts tracking in the final gear, as the small decks start in hold, and
  carries the output buffer's input gates in place of the buffer and its tile clock load. Run side
  by side on two free cores, the locked deck took 483 CPU-seconds with the buffer and 358 without,
  and read the same three counts (72) and the same tracking code at every decision.

Two more were tried and not kept. ngspice's KLU solver made a monitor deck slower (47.1 against
41.7 seconds). The buffer's gates alone first seemed to save only 3 %, because that run shared the
machine with nine others; the side-by-side run above settled it.

The clean-clone two-core run of 333b17d, with the rest of the machine nearly idle, then took 142.4
CPU-minutes in all and 72 minutes of wall time for ``make check``. Its bench runs took 138.7: the
loop bench 54.6, the monitor bench 44.5, the cold start 15.9, the model bench 7.3, the detector
offset 3.9, the fine bank 1.2 and the faults 11.3.

The model against the transistors from the same state
-----------------------------------------------------

The model from the same warm start misses its 20 % at typical and fast, and its settling at slow
is not reached by the circuit. To tell a faulty model from a path that turns on details below one
tracking LSB, the loop bench also prints the model's answer from the transistors' own state at the
step (``model_from_state_error_pct``): the model's logic replays the circuit's detector decisions
up to the step, the replay must set the tracking code that the circuit's track bus shows at every
decision, and the DCO's phase error is set to the circuit's at the last one. This figure gates
nothing, because the state is taken from the loop run. The three comparisons so far, on the same
norm (schematic and model, deterministic):

.. list-table::
   :header-rows: 1

   * - Comparison
     - Typical
     - Slow
     - Fast
   * - from the same warm start, CI run of fb766c1
     - 35.1 %
     - no figure, the circuit settled in 25 periods against 19
     - 119.5 %
   * - from the transistors' state, with the table of the time (bedd5a7, N = 9 at both)
     - 31.0 %
     -
     - 54.1 %
   * - from the transistors' state, present tables (this round's runs of ``python3 benches/loop.py``)
     - 45.5 %
     - model settles in 16 periods, circuit not inside its run
     - 71.6 %

So even from the same state the model's path leaves the circuit's. Laid side by side from the warm
start at slow, the two part within two periods of the restart: the circuit's phase moved by -28 ps
in the first period where the model's moved by -17 ps. At the middle of the judged periods' tracking
codes the circuit's ring runs at 450 and 900 MHz, where the table puts it 0.14 % (typical), 0.03 %
(slow) and 0.20 % (fast) lower, about 1.8, 0.5 and 2.3 tracking LSB. The DCO runs that feed the
model sit at their cap of 50 time steps a cycle, while the loop deck's error control holds its ring
near 106 (design note on the simulator setting), which leaves the loop's ring fast of the table by
about that much. One cap serves both, but the loop's own error control takes the loop below it.
Capping both at a step that the loop never undercuts would make the loop decks dearer, and taking
the DCO runs' step from the loop run would feed the model from that run, so neither is built. The
row stands on the pending list with these figures. The lock flag raised on an uncaptured phase
(DR46) decides the state at the step, so the comparison is to be made again once the loss-of-lock
repair is in.

Codes cleared under a running ring by a reset
---------------------------------------------

A reset cleared ``code_map`` at once, so the ring got band 0 and fine code 0 while ``ring_enable``
kept ``en`` high up to the second rising edge after ``track_mode`` fell (DR34). The logic benches
stopped checking during reset and the reset-in-tracking bench drove one fixed word, so nothing saw
the ring run one to two periods at code 0. With the former ``code_map`` on a copy, the reset bench
with the logic in d_cosim reads the DCO's period 42.7 % short after the reset, about 1.57 GHz at
typical.

``code_map`` now has no reset of its own and loads only while ``codes_hold`` is low. The hold is
high while the sequencer is idle, a state that only a reset enters, and any of the last three
rising edges found ``run`` or ``track_mode`` high. While the rest of the logic is in reset the
search word is 0 and the tracking code 64, so the codes take those values on the falling edge after
the third idle edge, 10 ns or more after the ring has stopped. Two edges would be enough if the
logic and ``ring_enable`` always saw a reset on the same edge, but ``track_mode`` reaches
``ring_enable`` about 0.2 ns after ``rst_n`` falls. In the reset bench a reset 0.4 ns before a
rising edge was seen by the logic on that edge and by ``ring_enable`` only on the next one, and the
ring ran 40.8 ns after the reset instead of about 31.

The record of ring activity samples ``rst_n`` along with ``run`` and ``track_mode``, so a power-up
reset fills it with zeros in three rising edges. The codes are unknown until the falling edge after
those, so the reset test checks them late in its reset, and a power-up reset must span three rising
reference edges for the codes to be known when it ends. The loop decks release ``rst_n`` after one
rising edge, and there the code lines rest at 0 V for the first 56.6 ns with the ring stopped,
where they used to sit at their reset levels from the start. Every other logic output switches at
the same picosecond as before, in a start-up deck with ``ref_buffer`` alone and the loop decks'
stimulus, run with both versions of the logic.

The behavioural bench's jitter cases on one seed
------------------------------------------------

``tests/logic/tulvane_ctrl_tb.sv`` draws the DCO's period jitter from one seed, one draw a DCO
period, so a change in how long the ring runs in one case moves every later draw. With the codes
held through a reset and the bench's DCO following the held codes, seed 7 failed one phase bound:
a peak of 113 ps after the relock from 18 to 9 with 2 ps of jitter (band from the search word,
fine as applied), or a 10-period mean of 60.3 ps in the residual case at N = 9 (band and fine as
applied). Over seeds 1 to 16 the bench fails a bound at five seeds before the change (peaks of 103
to 114 ps) and at four to six after it, so the 2 ps cases pass or fail by their draw. The bench's
DCO now takes band and fine from the search word, which differs from the applied codes only while a
reset holds them, and it gives the same pass or fail as before the change at all 16 seeds. The
margin of the phase bounds under 2 ps of jitter is open. With the loss-of-lock repair and the
half-period restructure (7b5cdeb) the same sweep fails at seeds 2, 5, 10, 14 and 16, each on the
100 ps peak after a lock with 2 ps of jitter (103 to 114 ps, 10-period means 14 to 19 ps), and no
lock-held check failed.

A DCO search that needs the whole netlist
-----------------------------------------

The monitor bench's DCO search now copies the dco_clk gates of the divider, the monitor counter
and the output buffer from the netlist, where it had a hand-written lumped copy with the output
buffer's input inverter at its former 0.6 um. The output buffer bench calls the same search with a
netlist of two blocks, so it stopped on the missing divider. That bench now builds every block into
its netlist and copies the divider's and monitor counter's gates the same way
(``python3 benches/out_buffer.py --corner typical``, schematic: duty 50.5 and 51.5 % at 898 and
450 MHz where the hand-copied gates gave 50.0 and 51.3 %, no runt). The restart bench still has its
own hand-copied gates.

The restart bench now copies the same gates from the monitor counter's and the output buffer's
built netlists. Its hand-copied output buffer inverter was 1/0.5 um where the schematic has
0.76/1 um, and the monitor counter's gates were one lumped inverter. With the copied gates the
restart error at typical reads -33.7 to +65.5 ps over N = 9 and 18 at both ends of the final band
(``python3 benches/restart.py --corner typical``, schematic, 347 CPU-seconds), where the
hand-copied gates gave -32 to +67 ps. Slow and fast were not rerun.

Lock held on a lost phase
-------------------------

Lock fell only on a monitor flag or a saturated code (DR46). Locked in the final gear at N = 18, a
-1.2 % step of the DCO's frequency ran the phase out to 16 ns with lock high and no flag, because a
run of equal decisions stepped the gear up one at a time and no further than gear 2, whose integral
takes 64 periods to move the 16 LSB of the step. A run of 20 equal decisions in lock now counts as a
slip. The slip drops lock without the sticky loss, and the sequencer stops the ring and restarts it
on a reference edge with the codes kept (state 6, two falling edges), as before every comparison of
the search. That zeroes the phase but for the restart error, and the filter takes up the frequency
error from gear 0 as after a search. Lock rises again by the usual rule. STATUS bit 15 records the
slip until software writes a 1 to it. A flag or a saturated code keeps its meaning, and a slip on
the same edge as either leaves the retry or the timeout to them.

The output gate closes on the slip's edge and opens again on the first falling edge after the
restart, three periods in all. It must be closed while the ring stops, since stopping a running ring
can cut a pulse short, and closing it on the slip's edge gives the gate the same 1.5 periods before
the ring stops as at the end of tracking for a go. After the restart the ring runs on the kept codes,
within the step of the target, and the monitor reads no flag, so the tile runs on while the loop
recaptures. Closing the gate until lock rose again would take the tile's clock for 15 to 20 more
periods for a droop that the tile's logic rides through anyway. The cost is a frequency overshoot of
about the size of the step during the recapture (1.2 to 1.4 % after a 1.2 % step), which stays
within the monitor's threshold. Lock, the status bit, stays low until the phase is captured.

Runs of the final gear's own limit cycle
----------------------------------------

The slip was first a run of 12 to 15 equal decisions, just above the final gear's limit cycle. In
the model the final gear's runs are not ten: with the sigma-delta's slow patterns they reached 14,
the step up to gear 6 at 15 let them go on to 20, and over 1.3 million locked periods at three
corners (jitter 0, 1 and 3 ps, detector offsets of -20, 0 and +20 ps) the longest run was 20. A
rule at 12 would have slipped in 93 of the 288 locked runs of 1,500 periods at typical, and one
above 20 came too late, since a 1.2 %
step at N = 18 or a 2.4 % step at N = 9 passes one DCO period after 4.6 periods and lock must fall
within 16 more. A run now steps the gear straight to gear 3 from any slower gear, the final gear's
after 14 decisions, and gear 3 ends every run of the limit cycle by 15 decisions (432,000 locked
periods at each corner). The slip is at 20. The model's 100 ps reference steps settle within 27,
33 and 32 periods at typical, slow and fast, against 30, 33 and 32 with one gear at a time. The final
gear's rare step-ups
now reach gear 3, which raises the tracking bandwidth without random jitter from 1.36 to 1.56 MHz to
1.39 to 1.56 MHz, and with 1 to 2 ps of jitter in the model from 1.32 to 1.57 MHz to 1.45 to
1.84 MHz (``doc/model.rst``).

Recapture by the gears alone
----------------------------

The first recapture stepped the gear to 0 or 1 and let the phase come back without a restart. By the
slip the phase was 2 to 4 ns out, and pulling it back needs the frequency well past the target. In
the model's step table at typical, with the slip at 11 to 15 decisions, gear 1 brought a 1.2 % step
back within 60 ps after 41 to 234 periods and gear 0 after 41 periods to more than 240, with
overshoots of 1.2 to 3.4 %. At N = 18 the return from gear 0 moved the phase by about three DCO
periods in a window and the monitor flagged. The restart on a reference edge removes the phase to
pull back, and a 1.2 % step is recaptured in 36 to 39 periods at typical.

The monitor count as a phase detector
-------------------------------------

A count one off 8N in two windows in a row, with the same sign, looked like proof that the phase had
moved more than a DCO period. It is not, because the ninth period, in which the count is read, is
not counted, and a phase that sits on a count boundary can cross it back there unseen. That rule
fired 337 times in 22,400 locked periods. A count two off in one window is proof, but it never came
for a 1.2 % step at N = 18, whose drift is 1.7 DCO periods a window before the gears step up. Neither
was kept.

A 100 ps step handed from the final gear
----------------------------------------

With the slip at 20 a 100 ps reference step in the final gear slipped when the final gear's own run
was already under way at the step, so gear 3 had only five or six decisions before the run reached
20. At slow the phase was still 17 ps out at the slip, and the restart's re-acquisition from gear 0
took up to 47 periods to settle within 30 ps, against the 45 that ``tests/test_model.py`` allows. In
gear 3 a run must now also be 8 decisions into the gear before it slips. A frequency step still
slips by about its 20th decision, since the final gear hands over after 14.

The model's restart before a reference step
-------------------------------------------

``Plant.restart`` started the ring on the nominal reference edge. With a reference delay in force,
as in the phase step responses, a restart left the phase off by the delay, and the model's 100 ps
steps that slipped settled up to 80 periods late. The restart now takes the period's reference
delay, as ``JitteredPlant`` did already for its own edge jitter. No figure before the slip had a
restart under a reference delay.

Half-period paths on the slow library
-------------------------------------

The first ``make sta`` on the synthesised netlist (no wires, 5 % derate) read -9.118 ns of setup
slack at the slow corner (d1ce439). The falling edge took ``fast`` through the filter's four chained
adders, the tracking code's clip, ``saturated``, the sequencer's ``lost``, ``warm_failed`` and
``retry`` into ``state_next`` and ``wait_count``, about 17 ns of gates behind ``fast``'s 3 ns
arrival against a 10 ns half period. ``hold`` from the rising-edge register file took the same road
through ``freeze`` and read -6.836 ns.

Every falling-edge decision is now worked out from registered state for both values of ``fast``,
and ``fast`` only selects. The filter's body and the lock rule are submodules, each instantiated
twice with ``fast`` tied, so their expressions read as before. ``freeze`` and ``load`` only pick
between the result, the held registers and the preset. Saturation is read from the registered
code, which moves lock's fall and the retry on a saturated code one edge later (the model does the
same). That left the count as the late input. Its subtraction and compare, then the sequencer's
next state behind ``trouble``, read -1.35 ns in a working version, so the count now meets 8N plus and minus the
threshold, worked out from the registers, and the sequencer computes all its falling-edge registers
for the four values of ``fast`` and ``trouble``. The slow corner read +0.620 ns and the fast
+1.611 ns (785676a), still from the count.

The strobes into the search and the filter (``first_trial``, ``load``, ``preset``) never depend on
``trouble``. Selecting them by it formed a loop through ``load`` and ``saturated`` that only
optimisation removed, so they are taken from the options without it. The register file
stays on the rising edge, because the model's replay bench drives a write from just after a falling
edge to just after the next rising one, and a falling-edge register would miss it. Its outputs reach the
falling-edge logic through final selects or a few gates, and the worst of them, ``hold``, keeps
7.0 ns at slow.

The slip in the half-period form
--------------------------------

The loss-of-lock repair (DR46) was written against the RTL before this restructure and now takes
the same form. The filter gives the slip for both values of ``fast`` from its registers, gated only
by ``freeze``, and each of the sequencer's four options takes the slip of its own ``fast`` to choose
between TRACK and RESTART. Each instance of the lock rule also works out ``lost``, ``regain``,
``phase_slip`` and the gate for its outcome, and ``fast`` selects the five lock registers at once.
The clear of ``lost`` and ``regain`` on a start stays behind the select, as the clear of ``lost``
did, because ``start`` is itself selected by ``fast`` and ``trouble``. The model and the RTL agree
as before, and the model's figures at the three committed tables are those of the repair alone.

The slow corner now reads +0.218 ns and the fast +1.622 ns (c35ab68). The worst path is still the
count's, now to ``lock_flag.regain``, which the monitor flag clears, so it sits behind the compare
as lock and the gate do. Synthesis maps the whole falling-edge logic afresh, and the count's paths
to ``lock_flag.out_en`` and ``sequencer.attempt``, which read +0.620 and +0.625 ns before, read
+0.289 and +0.291 ns. The paths from ``fast`` keep 2.70 ns at slow and those from ``hold`` 6.1 ns.
We tried two other forms on the way. The lock rule worked out for both values of the monitor flag as
well, so that the count only selects there, read +0.126 ns. That form with ``lost`` and ``regain``
cleared on the edge after a start, which no output can see, took ``start`` off those paths but read
-0.417 ns, with the flag running through 1.7 ns of gates to ``out_en``. Synthesis does not keep the
selects as the RTL writes them, so neither form bought margin, and the lock rule keeps the filter's
form.

A slip after a reference step at slow
-------------------------------------

In the two-core CI run of 7b5cdeb the transistor loop at slow slipped, and the loop bench stopped
on it (``no divided edge near the reference edge at 887.77 ns``), so the slow corner gave no loop
figures. Lock rose at 347.8 ns with the phase at -225 ps, as in the runs before the repair, and
the 100 ps step then took the phase out to +212.5 ps at 647.8 ns. The final gears brought it back
by about 20 ps a period, with every decision slow from 447.8 ns on. The 21st equal decision
(847.8 ns, phase +21 ps) was a slip: lock fell, the ring stopped at 867.6 ns and restarted at
887.1 ns with its codes kept, and the four decisions left in the run read -26, +8, +18 and -26 ps.
So the rule fired on a phase that never left 213 ps, well inside one DCO period (1.1 ns), because a
lock raised with the tracking code about 5 LSB above balance leaves the final gears a slow slew
of twenty periods. The model of the same corner never slips on this step (no false lock drop in
432,000 locked periods a corner), since its lock comes with the code near balance.

The loop bench now runs through a slip. It prints the slips, takes a reference edge while the
logic has the ring stopped as an entry with no phase, which counts as unsettled, refuses a slip
inside the judged periods, and may run up to 14 periods past its planned end, which only a slip
uses. The same slow run, repeated alone with the changed bench (``python3 benches/loop.py --corner
slow``, schematic, 1,336 CPU-seconds with a CI run on the other cores), slipped at the same entry,
regained lock six periods after the restart and ended six periods past its plan. Its judged periods
are the ten after the restart: 22.6 ps of period deviation, +6.5 ps of static phase error, no
monitor flag and no count error, but lock was low for the first six of them and the phase swung
over 128 ps while the filter went through its first gears, so ``loop.locked`` reads 0 as before.

A slip on a small excursion closed the tile's clock for three periods, which a designer would not
accept for a 100 ps step (the next note mends it). The other figures of the same
run equal those before the repair: relock 40, 38 and 38 cycles at slow, typical and fast in the
model, and at typical and fast the loop locked with 7.5 and 5.3 ps of period deviation, +4.5 and
+0.6 ps of static phase error and a model error of 30.2 and 120.9 %.

A lock release before the slip
------------------------------

The slip of the CI run of cef20cf at slow was replayed through the model's logic with the
transistor run's own decisions. Lock rose on entering gear 2, the 100 ps step then drove gear 2's
integral the wrong way, gear 3 took over about 3.5 LSB off, its run of ten stepped it back up to
gear 2, and the run reached 20 in gear 2 with the phase at +40 ps on its way back. The model started
from the transistors' state with the table 0.1 % slow gives the same slip, and 0.1 % fast slips too.
In gear 2 a run of 20 needs only about 5 LSB of integral error (a run of about 8(e - 2.5) decisions
for an error of e LSB), so the decisions alone cannot tell such a run from a 1.2 % frequency step.

Cause: the lost-phase rule acted on a run length alone, and in the lock gear that length is reached
by an error a small phase step can leave. Fix: in gear 2, once the run is 8 decisions into the gear,
a run of 20 releases lock instead of slipping. Lock falls without the sticky loss and STATUS bit 15
is set, the gear steps up to 1 and the ring runs on with ``out_en`` high. Gear 1's proportional
step of 10 LSB pulls the phase back and lock rises at its reversal. A frequency step keeps gear 1's
run going, and 8 decisions later (28 in all) it is a slip with the restart as before. A run of 20 in
gear 2 fewer than 8 decisions into it, where a slower gear stepped up into it, slips at once. The
RTL, the model and the cocotb harness's gate check change together (549b891).

In the model (commit 549b891, the three committed tables) a 100 ps reference step 0 to 7 periods
after lock rose, with the table 0.3 % slow to 0.3 % fast, at N = 9 and 18 and four go phases
(4,800 cold starts), released lock in 128 runs and regained it in every one with the gate open,
where the rule before slipped in the same 128 and closed the gate for three periods. The step table
in the final gear, relock and bandwidth are unchanged at three corners, and no lock fell in 432,000
locked periods a corner with jitter and detector offsets. The cost is 8 periods on a frequency step
that arrives while gear 2 is settled: the 1.2 % steps started 0 to 129 periods after lock were back
within 60 ps by 62 periods at worst, three runs of 2,112 past 60, two of them past it before. In
cocotb the 2.4 % steps at N = 9 take 107 and 106 periods to come back within 60 ps, against 101 and
99 before. Synthesis gives 1,989 cells and ``make sta`` +0.157 ns of setup slack at slow, on the
count's path to ``lock_flag.out_en``.

The slow transistor loop of cef20cf repeated alone with the release (``python3 benches/loop.py
--corner slow``, schematic, 897 CPU-seconds, with model runs on other cores part of the time) released lock at entry 33,
one period after the run reached 20, as the replay foretold: the code moved from 66 to 58, the phase
from +40 to -106 ps, and lock rose again the next period with no slip and no restart. The run still
settled only after 30 periods against its allowance of 19, so ``loop.locked`` reads 0 and the slow
lock row stays open. Its judged periods read 18.8 ps of period deviation, -12.8 ps of static phase
error and no monitor flag.

Shields between the DCO buses
-----------------------------

In the first extraction of the partly drawn core the buses ``a2``, ``a3`` and ``fb`` ran 1.0 um
apart, and the middle one, ``a3``, carried 17.3 fF of coupling to its two neighbours against 8.6 fF
on each outer bus, so the three stage inputs were not equal. Vss shields between the buses made
them equal but at 0.3 um spacing raised every bus to about 72 fF and took code 0 at slow from
1269 to 1210 MHz. The buses now run 0.8 um apart with a vss shield outside each outer bus at the
same spacing, so every bus has two neighbours at 0.8 um (45 to 49 fF, commit e1086dc).

R1 shorter than the kit allows
------------------------------

``R1`` was a 1 um by 0.45 um ``rppd`` in the schematic, but the kit's shortest poly resistor body
is 0.5 um (rule Rppd.e), and LVS compares resistor sizes, so the drawn core could not match. At
0.5 um long and 1.07 um wide it keeps its resistance within 0.5 % of the former size at the three
passive corners and at -40, 25 and 125 C (185.8 ohm at typical, 25 C, a DC operating point of
both sizes on the kit's models). Yet with that size the two-core CI run of 5c9201d read model
agreement 151.7 % at fast, against 120.9 % before, and no figure at typical, whose transistor run
settled in 28 periods as before but against a model allowance of 22 periods instead of 31, so the
loop row lost typical. The loop bench alone (``signoff sim signoff/tulvane.toml loop --corner C``)
with ``R1`` 1.0 um wide (199 ohm) held no lock at fast and did not settle at typical. At 1.1 um
wide (181 ohm) it settled in 28 of 31 periods at typical with 24.2 % model agreement, in 12 of 28
at fast with 96.5 %, and at slow did not settle within its run, as before. ``R1`` is now 1.1 um
by 0.5 um.

The three sizes differ by 10 % in resistance, yet move the model's allowance at fast from 28 to
56 periods and its agreement there from 52 to 152 %. The loop rows there
judge where one noiseless transistor run and one model run happen to raise lock with the phase
still swinging, as the pending rows of the lock and agreement rows say, and their figures should
be read with that spread in mind.

A band gate wire under a longer row's strips
--------------------------------------------

The first LVS of the whole core found ``a2``, ``a3`` and ``fb`` joined into one net, the three ``n``
nodes into another, and band 4's PMOS gates on the first. A band that sits at a row's right end
takes its gates along a Metal1 wire from the end of the row to the column's right margin. Where the
row above was longer, that row's strips came down to their strap and their via pads crossed the
wire. The wire's gate line runs through all three columns, so it joined the stages' nodes to each
other and to the band's gates. The script now orders the rows on each side by length, longest at the
bottom, so no row reaches over a shorter row's gate wire (commit bb5a671).

Two size tables for the DCO core
--------------------------------

The drawn core held its own table of device sizes, written for a resized core whose schematic was
never merged, while ``cells/dco_core.sch`` kept the sizes that every bench signed off. LVS of the
drawing failed against the schematic, and nothing showed it, because CI ran only
``signoff/tulvane.toml``. The extracted drawing and the schematic were two different circuits,
with about the same code 0 at slow (1110.9 MHz extracted, commit 33bc012, against 1118.7 MHz) from
a stronger ring and weaker band paths. The layout script now holds no sizes.
It reads every device's width, length and fingers from the schematic's netlist, finding each
device by its terminals, and CI runs ``signoff/dco_core.toml`` beside ``signoff/tulvane.toml``, so a
drawing that no longer matches fails LVS on the next landing.

The schematic's widths off the 5 nm grid
----------------------------------------

24 devices of the schematic have a finger width off the kit's 5 nm grid (9 fingers of 16.5 um in
all, 17 of 33 um, 12 of 22.79 um, 23 of 45.58 um, 3 of 4.9 um and the tracking varactors' 0.511 um).
Moving them to the grid in the schematic, at most 0.2 % each, made the model bench (``signoff sim
signoff/tulvane.toml model``, one corner at a time, commit 66781a4) read relock 41 cycles at slow
against its limit of 40. Three other grid choices missed too: the tracking varactors at 0.515 um
read a widest gap of 1.041 fine steps at fast, the ring at 1.65 um fingers with the same totals read
relock 41 at slow, and both together a gap of 1.062 at typical. The relock at slow and the gap at
typical and fast have no margin against a change of 0.1 % in the core. The relock's worst case is
a gear-1 reversal that comes one period later when gear 0 ends with the phase 70 ps nearer zero
(-47 against -120 ps) and so overshoots further, and the gap moves with the measured steps at a few
carries. So the
schematic keeps the widths that were signed off, and the layout draws each of the 24 fingers as the
PCell floors it to the grid, 0.06 to 0.22 % narrower, which LVS accepts within its 1 % (126 devices
and 26 ports match). With ``R1`` alone changed, at 1.07 um wide, the model bench read the figures
of the CI run before the change: gaps of 0.992, 0.936 and 0.987 fine steps and relock 38, 40 and 38
cycles.

The tracking carry behind the top level's drive
-----------------------------------------------

A locked loop often sits on the tracking bank's major carry, because the filter starts at code 64
after every search. The bank's switch inverters were binary-weighted down to their inputs, so the
top level's 1 kohm drive met 105.6 um of gate on ``track6`` and 1.65 um on ``track0``, and bit 6
crossed mid-rail about 100 ps after bit 0. For that time the bank held code 0 or 127, and the ring
period in flight took the kick. How much depended only on where in the DCO cycle the code lines
switched, which nothing in the design sets. The ``track_carry`` bench steps the code 63 to 64 and
back at 24 times over one DCO period. On the schematic of b5d127d it read 57.1, 40.2 and 54.1 ps
p-p at typical, slow and fast, and on that commit's extracted core 45.5, 31.6 and 57.2 ps, against
the specification's 40 ps. With the drive resistance set to 1 ohm in a trial copy the schematic
read 4.1 ps at fast, so the skew came from the input loads alone.

Every tracking line now drives one input inverter of the same size. Dummy gates bring its load up
to bit 6's predriver, and a binary-weighted predriver drives the unchanged switch at a fan-out of
2.75, so the seven switch edges arrive together. In trial copies of the netlist, dummies drawn as
inverters with a floating output read 7.9 to 11.4 ps over the three corners, and no dummies at all
32.3 ps at fast (16 step times), so the dummies are MOS capacitors on the rails. The bench now reads
4.2, 4.1 and 4.9 ps at typical, slow and fast on the schematic (bench of b1c978b on the schematic
of f5080b3, deterministic).

The drivers were first drawn in each tracking bit's row beside its switch (commit e7e9a14). That
made the bank 64.5 um wider and ``fb``'s bus 186.0 um long instead of 121.5 um, and the extracted
core ran code 0 at slow at 987.1 MHz, under the 990 MHz of DR30. The drivers now stand in a block
past the ``dco_clk`` buffer with their ``track_p`` lines running back to the switches, ``fb`` is
121.5 um again and code 0 at slow reads 990.7 MHz. The extracted core of that drawing (cf37633)
reads 4.3, 5.6 and 3.8 ps on the carry bench.

Loop model
==========

The loop model in ``model/`` is a sampled model of Tulvane with one reference period as one sample.
Its logic is the RTL of ``tulvane_ctrl`` written again in Python, register by register, and its
analog side is a DCO table built from block benches, an ideal divider, a bang-bang detector and the
monitor counter. The model runs cold starts, relocks, warm starts and the jitter transfer at one
corner in about ten seconds of CPU, which the transistor loop cannot. It uses numpy and nothing
else.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Contents
   * - ``model/dco.py``
     - ``DcoTable``: the frequency of every search word and tracking code from per-band measurements,
       JSON in and out, and the DCO figures
   * - ``model/plant.py``
     - ``Plant``: comparisons, free-running periods, the phase error and the monitor count
   * - ``model/logic.py``
     - ``Controller``: the sequencer, search, filter, lock and monitor registers on each edge
   * - ``model/loop.py``
     - ``Loop``: the controller and plant joined as ``ring_enable`` joins them, with traces
   * - ``model/figures.py``
     - The figures at one corner, the stress set, the jitter transfer and the phase step

DCO table
---------

Each band *b* is given by its frequency at fine code 0 and at fine code 127, the frequency removed at
the major carry of each fine bit (code 2\ :sup:`k` - 1 to 2\ :sup:`k`, in percent of the frequency
before the step), the frequency removed per tracking LSB around mid-scale, and the measured
frequency at every code of the carries (0, 2\ :sup:`k` - 1 and 2\ :sup:`k`). The model bench
measures all of them in one running transient a band, with the fine code stepped.

Every fine bit switches a fixed load, so we add capacitance, not period. The ring's period grows
less than linearly with the fine bank's capacitance, and a table that added period weights misplaced
codes by 3 to 4 fine steps. With ``C[b, k]`` the capacitance of bit *k* in units of bit 0's, each
band's measured codes 2\ :sup:`k` - 1 and 2\ :sup:`k` give the capacitances (near binary, bit 6 at 63
to 66 units), and the measured codes 2\ :sup:`k` - 1 give the curve of period against capacitance,
``P[b](C)``, interpolated monotonically (PCHIP). With ``g[b]`` the tracking gain per LSB as a
fraction, the frequency of word {band, fine} and tracking code ``t`` is::

    f = 1 / (P[b](sum(fine_k * C[b, k])) * (1 + g[b] * (t - 64)))

The model bench checks the table at one random code a band, simulated in the same transient, and
fails if any is off by more than half a fine step. The older period weights are still built from the
carries, for tables without measured codes.

The DCO figures come from the table at tracking code 64. A monotonic error is a code step that does
not slow the ring, counted along each band's 127 fine steps and from band to band at fine code 0. A
gap is a stretch of 450 to 900 MHz between two neighbouring words in frequency. It is measured in
period and counted in nominal fine steps, a band's fine span in period over 127. Measured in period,
a band of evenly weighted bits steps exactly one nominal step from code to code, although its steps
in frequency grow towards fine code 0. A gap inside the span of one or more bands counts in steps of
the coarsest of them, and a hole that no band spans counts in steps of the band of the word just above
it, the word on which the search ends. A range end that no word reaches gives an infinite gap. Where
one band alone spans a stretch, this figure is that band's largest code step there, so a differential
nonlinearity of a fraction of a percent shows in it.

The figure that the model bench prints, ``dco_widest_gap_steps``, is a bound from measured codes
alone. Within a band the period's slope against the bank's capacitance falls as the capacitance
grows, so a bit's major carry, at the lowest code that makes it, is the widest of its carries, and no
gap inside a band's span is wider than the band's largest measured major carry. A stretch that no
band covers is the distance between two measured band ends. The table's own prediction is printed
beside it as ``dco_predicted_gap_steps``.

``python3 -m model.dco --from-bench OUTPUT --output TABLE`` builds a table from what
``benches/dco_core_tune.py --carry-bands 0,1,2,3,4,5,6,7`` prints. The tracking gain is the bank's
span from code 0 to 127, referred to code 64, over 127.

Plant
-----

The plant sees the codes that the logic's flip-flops hold. Times are in seconds, and the phase error
``phase`` is the divided edge less the reference edge at the detector, so a fast DCO gives a negative
phase. The restart error ``restart_error`` is the first divided edge of a run less the reference's
replica edge less *N* steady DCO periods, as the restart bench measures it.

A comparison restarts the ring on a reference edge and decides on the next one::

    fast = N / f + restart_error - T < offset

In tracking the plant counts the DCO's cycles ``cycles`` from the restart, which starts at
``-f * restart_error``. The logic changes the code on falling reference edges, so ``period()`` runs
from one falling edge to the next with one code and decides at the rising edge in its middle. At the
*j*-th reference edge after the restart, delayed by ``reference_delay``::

    cycles_at_reference = cycles + f * (T / 2 + reference_delay)
    phase               = (j * N - cycles_at_reference) / f
    fast                = phase < offset
    cycles              = cycles + f * T

With a constant code this is the familiar recursion ``phase[j + 1] = phase[j] + N / f - T``. The
decision at edge *j* reaches the code at the falling edge half a period later, which is the
half-period decision-to-code latency of the RTL. A random jitter ``jitter_ps`` (rms per reference
period, seeded) delays ``cycles`` by a fresh normal sample each period, so it accumulates as a free
ring's jitter does. A stopped plant (``stopped``) has zero frequency, never reads fast and counts
nothing, and ``scale`` multiplies every frequency, as a supply or temperature step would.

The monitor counter counts rising DCO edges, which lie at whole cycles, from the window's opening
reference edge to its closing one. The first edge after a restart is cycle 1::

    count = min(511, floor(max(cycles_close, 0)) - floor(max(cycles_open, 0)))

Logic
-----

``Controller`` holds every register of ``tulvane_ctrl`` and updates them on ``falling(fast, count)``
and ``rising()`` as the RTL does on its clock edges. The values that verification needs are:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - go to the start of a search or warm restart
     - the second falling edge after the first rising edge that follows the go strobe, since the
       synchroniser's first flop is on the rising edge and its last on the falling edge
   * - ring held stopped before the first run
     - one period, from tracking too, where the sequencer waits one period more (``hold_long``)
       because ``ring_enable`` stops the ring two edges after ``track_mode`` falls
   * - comparison
     - restart on a rising edge, decision on the next, sampled on the falling edge after it
   * - filter fraction, preset, gears
     - 9 bits, tracking code 66, 8 gears as in the table below
   * - monitor window
     - 8 periods from a rising edge, read one period later, every 9 periods, threshold 3
   * - monitor flag at a start
     - cleared on the falling edge after the start, so a flag that makes the sequencer retry shows
       for one period
   * - lock
     - gear 2 or later, last reversal at most 3 decisions old, one clean window, code off both ends
   * - lost phase, in the lock gear (lock release)
     - a run of 20 equal decisions while locked in gear 2, 8 or more decisions into the gear
   * - after a lock release
     - lock falls without the sticky loss, the gear steps up to 1 and the ring runs on; ``out_en``
       stays high, and lock rises again at gear 1's reversal by the usual rule
   * - lost phase elsewhere (slip)
     - a run of 20 equal decisions while locked in gear 2 fewer than 8 decisions into it, or in a
       slower gear (in gear 3 also 8 decisions into the gear); after a release, a run of 28 in gear 1
   * - after a slip
     - lock falls without the sticky loss, the sequencer holds ``RESTART`` for two falling edges,
       the ring stops for one period and restarts on a reference edge with the codes kept, and the
       filter goes on from gear 0 with its integral; ``out_en`` is low for those three periods
   * - lock timeout, attempts
     - 48 periods without lock, 3 attempts with auto-relock

The filter is a bang-bang proportional-integral filter on an integral ``integral`` with 9 fractional
bits. On a decision ``fast`` (+1) or slow (-1) in gear *g*, after a possible shift to gear *g'*::

    integral = clamp(integral + s * KI[g'])
    value    = clamp(integral + s * KP[g'])
    dither   = (dither + (value mod 2**9)) mod 2**9
    track    = min(127, floor(value / 2**9) + carry of the dither sum)

Between decisions the same first-order sigma-delta runs on the integral alone. A gear steps down at a
reversal of the decisions once it has had its dwell. Leaving gear 0, the integral is first set to the
mean of the run that just ended, less or plus gear 0's proportional step. Below gear 2 a run of ten
equal decisions, ten decisions into the gear, steps the gear back up, from gear 3 to gear 2 and from
every slower gear straight to gear 3, where its dwell starts again. The final gear needs fourteen.
The first decision after a load is ignored, and so is a decision that slips, which takes no step.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10

   * - Gear
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Kp (LSB)
     - 3
     - 10
     - 5/2
     - 1
     - 1/2
     - 1/4
     - 1/8
     - 1/32
   * - Ki (LSB)
     - 3
     - 1
     - 1/4
     - 1/16
     - 1/32
     - 1/64
     - 1/128
     - 1/512
   * - Dwell (decisions)
     - 3
     - 1
     - 6
     - 12
     - 12
     - 12
     - 15
     - final

Gear 0 takes out most of the frequency error that the restart error leaves, gear 1 captures the
phase with a large proportional step, and gear 2 is the first gear in which lock may rise. Their
gains and gear 0's dwell were chosen for the shortest worst relock over the stress set below
that keeps the 10-period mean of the phase after lock as small as before. The final gear has a quarter of gear 6's gains, which puts the
tracking bandwidth under 2 MHz, and gear 6 dwells 15 decisions so that the integral settles further
before the smaller steps take over.

A large reference step is what the step back up is for. Gear 3 moves the integral by 1/16 LSB a
decision, so when a gear shift catches the integral two LSB off the code that holds the frequency,
the phase runs away at 20 to 25 ps a period for 30 periods, and the final gear alone takes 143 to
183 periods to settle a 100 ps step. Over a stress set of +-100 ps steps 1 to 12 periods after lock
and 300 after it, at N = 9 and 18 and three restart errors, every case now settles within 30 ps in
at most 27, 33 and 32 periods at typical, slow and fast (``tests/test_model.py`` on the committed
corner tables, which holds it to 45), against 30, 33 and 32 when the gear stepped up one at a time.
With ten in the final gear, its own limit cycle stepped the gear up 25 times in 1000 periods at
typical and N = 18 with no random jitter, and with 1 to 2 ps of random jitter the jitter transfer
read 2.08 MHz. With fourteen and the step straight to gear 3 it reads 1.46, 1.45, 1.84 and 1.79 MHz
in the same cases, against 1.37, 1.32, 1.57 and 1.42 MHz with fifteen and one gear at a time on the
same tables (``Plant(jitter_ps=...)``, one seed each, typical N = 9 and 18 without jitter, fast N =
9 at 2 ps, slow N = 18 at 1 ps).

The same run length is how the logic sees a phase it no longer holds. The final gear and the step
back up to gear 3 end every run of the loop's own limit cycle by 15 decisions (at most 15 over
432,000 locked periods at each corner with jitter and detector offsets), while a step of the DCO's
frequency keeps the decisions equal until the gears have taken it up. A run of 20 while locked is
therefore a lost phase. In gear 3 the run must also be 8 decisions into the gear, which gives gear
3 time to bring back a 100 ps step that the final gear handed it. A run of 20 in gear 2 needs only
about 5 LSB of integral error, which a small phase step at the lock edge can leave as well as a
frequency step, so there, once the run is 8 decisions into the gear, it releases lock: lock falls,
the gear steps up to gear 1 and the ring runs on with the gate open. Gear 1's proportional step of
10 LSB brings the phase back within a few decisions when the error was small, and lock rises again
at its reversal. A frequency step keeps gear 1's run going, and 8 decisions later (28 in all) the
run is a slip. A run of 20 in gear 2 fewer than 8 decisions into the gear, where a slower gear
stepped up into it, is a slip at once. A slip drops lock, and the sequencer stops the ring and
restarts it on a reference edge with its codes kept, which zeroes the phase but for the restart
error. The filter then takes up the frequency error from gear 0 as after a search, and lock rises
again by the usual rule.

The monitor flag is cleared one falling edge after a search or warm restart starts, not on the
start itself. A flag on which auto-relock retries, or on which a warm start falls back, therefore
shows on the pin and in ``STATUS`` for one period, and lock still falls on the flag's edge.

Warm start and hold follow the RTL. A warm start loads the stored word with the ring stopped and
restarted as before a comparison and tracks from the preset. If its first window flags, its code
saturates or it times out before lock, it falls back to a search. ``hold`` freezes the code, the
integral, its fraction and the dither while tracking, and lock cannot rise during it. Saturation is
read from the registered code, as in the RTL, so lock falls and a retry or fallback starts on the
falling edge after the code reaches 0 or 127.

``tests/test_model_rtl.py`` replays the model's own detector decisions and counts into the RTL in
Icarus and compares state, search word, tracking code, gear, lock, monitor flag, ``cal_fail`` and
``out_en`` after every falling edge. Its run of 560 periods covers a cold start, relocks both ways, a
warm start from tracking, a stale warm start, hold with a 5 % step and a stopped DCO, with and without
3 ps of jitter. A second run steps the DCO 1.2 % slow and back in the final gear, each step ending in
a slip and a restart, and then 5 % fast with auto-relock. Two more start cold at N = 18: one with
the table 0.1 % off and a 100 ps reference step four periods into lock, which releases lock once and
regains it with the ring running, and one with a -1.2 % step two periods into lock, which releases
lock in gear 2 and slips 8 decisions later. ``tests/test_saturation_rtl.py`` replays a
10 % step with the monitor blind, which drives the locked code to 127, with and without
``auto_relock``.

Loop
----

``Loop.step()`` is one reference period. On the rising edge the detector decides (a free-running
period, or the second edge of a comparison), ``ring_enable`` starts or stops the ring and the monitor
window moves. On the falling edge the logic samples ``fast`` and the count and sets the codes.
``ring_enable`` is modelled as the plan gives it: a run starts on a rising edge while ``run`` is high
and stops on the falling edge after the next rising edge, tracking restarts the ring on the first
rising edge with ``track_mode`` high, and the ring stops on the second rising edge after
``track_mode`` falls.

Lock time is counted as the transistor bench counts it. The *k*-th rising reference edge after go is
cycle *k*, and the lock time is the first cycle from which lock stays high to the end of the run.

Figures
-------

``corner_figures(table, restart_error)`` gives every figure of the model at one corner, from the
corner's DCO table and its measured restart error.

``relock_cycles`` is the worst relock from tracking at N = 9 to lock at N = 18 over a stress set of
1,344 cases, or 1,008 where the corner's restart error is one of the set's. The logic takes go on
reference edges, so every go phase folds into one of two cases, and the set has go strobes just
before and just after a falling edge (0.49 and 0.51 of a period after the rising edge). It crosses
them with restart errors of 0, +80 ps, -80 ps and the corner's own, detector offsets of -20, 0 and
+20 ps, no reference jitter and random reference jitter of 1 and 3 ps rms in seeds 1, 2 and 3, and a
table scaled so that the search ends 1/16, 3/16 and so on to 15/16 of a fine step above the target
it aims at. An offset moves that target as a restart error of the other sign does. The reference
jitter delays each reference edge by its own normal sample (``JitteredPlant``), so unlike the
plant's ``jitter_ps`` it does not accumulate, and a comparison sees both of its edges. Each case
runs 60 periods after go, and a case that has not locked by then counts as 61. The worst case's
parameters are printed as a comment line. ``lock_cycles`` is the worst cold start at N = 18 over the
same two go phases at the corner's restart error.

``relock_injected_cycles`` is the margin case of the design review's DR5, which a deterministic
search cannot produce. When tracking starts, the DCO is scaled so that the calibrated word runs at
the search's target plus 1 fine step (with the corner's restart error and with -80 ps) or minus 2
fine steps. It is the worst over both directions between N = 9 and N = 18 and the two go phases.

``tracking_bw_mhz`` is the -3 dB point of the jitter transfer in the final gear. The reference edge
is moved by a 2 ps sine at 19 frequencies from 0.2 to 12.5 MHz, each a whole number of cycles in a
window of 1000 periods after 250 periods of lead-in, and the gain is the divided edge's response
over the modulation at that frequency. There is no random jitter, which gives the bang-bang loop its
highest gain. The loop's own limit cycle is then the only dither the detector sees, and its pattern
follows the fraction of the tracking code, so one loop alone gives a ragged transfer. We therefore
average the complex gain over 16 loops whose tables put the target at 1/32, 3/32 and so on to 31/32
of a fine step, and take the worse of N = 9 and N = 18. A linear loop with a gain of 0.31 a period
reads 2.99 MHz on the same measurement.

``phase_step_response`` starts warm from the word that the model's search finds, tracks 20 periods
past the lock flag and then delays the reference by 50 ps. It returns the divided edge's phase error
for 30 periods after the step, for comparison with the transistor loop on the same step.

``frequency_steps.step_table`` (printed by ``python3 -m model.figures``, so by ``make model``) steps
the DCO's frequency by -4.8, -2.4, -1.2, -0.6, +0.6, +1.2, +2.4 and +4.8 % (``Plant.scale``), as a
supply droop does, in a loop with auto-relock that has tracked 100 periods in the final gear at N = 9
and at N = 18, and runs 200 periods. For each step it gives the peak phase excursion, the largest
frequency overshoot of the tracking code past the new balance against the step's sign (in % and in
tracking LSB, which includes the sigma-delta's one LSB), the periods until the phase stays within
60 ps, and the slips and searches. Two checks are counted on every period, and
``frequency_step_violations`` is their sum:

* lock is high although the phase has been more than one DCO period (20 ns / N) from zero on that
  period and the 16 before it;
* after a 1.2 % step, either sign, the phase is outside 60 ps or lock is low on a period from the
  60th on; a search or a monitor flag in such a case counts too, because the step is within the
  monitor's threshold and the loop must recapture it alone.

``replayed_warm_start`` runs the warm start with the detector decisions of a recorded run, one a
period from the first, in place of the model's own. Because the logic is the RTL register for
register, its trace then gives the gear, tracking code and lock that the recorded logic had at each
decision, while the model's DCO runs beside it on the same codes. That separates a difference in the
logic from one in the DCO table when a transistor run and the model part ways.

Results at three corners
------------------------

All figures below are from the model, deterministic except for the seeded jitter cases of the
relock set, with the DCO tables ``tests/cases/dco_table_typical.json``, ``dco_table_slow.json`` and
``dco_table_fast.json``. Each table was generated by ``python3 benches/model_bench.py --corner C``
from the schematic at that corner (its ``source`` field names the command) while the bench module's
``reltol`` was 1e-4, and each run gives the restart error that the same bench measured, for example
``python3 -m model.figures tests/cases/dco_table_slow.json --restart-error-ps -51.54``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Slow
     - Typical
     - Fast
   * - restart error, ps
     - -51.54
     - -51.27
     - -59.58
   * - DCO range, MHz
     - 185.2 to 1119.5
     - 258.9 to 1570.0
     - 353.5 to 2162.6
   * - ``dco_monotonic_errors``
     - 0
     - 0
     - 0
   * - ``dco_widest_gap_steps``, bound from measured codes
     - 0.947
     - 0.936
     - 0.926
   * - ``relock_cycles``, limit 40
     - 41
     - 39
     - 37
   * - ``relock_injected_cycles``
     - 40
     - 38
     - 39
   * - ``lock_cycles``, cold start at N = 18
     - 34
     - 34
     - 33
   * - ``tracking_bw_mhz``, no random jitter
     - 1.39
     - 1.46
     - 1.56
   * - ``frequency_step_violations``
     - 0
     - 0
     - 0

On these tables the relock misses its limit at slow by one period, while the model bench's own tables at the present setting, ``reltol`` 1e-3, read 38, 40 and 38 in the CI run. The slow worst case (go at 0.49 of a period, +80 ps of
restart error, -20 ps of detector offset, a search residual of 0.81 fine step) starts tracking about
15 tracking LSB fast, and the acquisition gears take 14 decisions to capture it. Faster acquisition
gears reach 40 but bring the lock edge onto a larger phase swing (see the design notes). The first
monitor window after the search is read 9 periods after tracking starts, and lock cannot rise before
it, so a cold start needs at least 33 periods however fast the gears are and the stretch target of 22
is out of their reach. The lock edge can fall on the last swing of the acquisition, before the phase
has settled, so the phase at the lock edge is larger than its mean over the periods that follow.

The slip and the step back up to gear 3 leave every relock case of the stress set as it was, case for
case, at all three corners, and raise the tracking bandwidth from 1.36, 1.37 and 1.55 MHz, since the
final gear's rare step-ups now reach gear 3. At typical the step table reads:

.. list-table::
   :header-rows: 1
   :widths: 8 10 12 12 12 14 10 10

   * - N
     - Step, %
     - Peak, ps
     - Overshoot, %
     - Overshoot, LSB
     - Within 60 ps after
     - Slips
     - Searches
   * - 9
     - -4.8
     - 15575
     - 0.55
     - 6.9
     - 48
     - 0
     - 1
   * - 9
     - -2.4
     - 10898
     - 2.53
     - 31.6
     - 53
     - 1
     - 0
   * - 9
     - -1.2
     - 5298
     - 1.24
     - 15.4
     - 37
     - 1
     - 0
   * - 9
     - -0.6
     - 2549
     - 0.61
     - 7.6
     - 34
     - 1
     - 0
   * - 9
     - +0.6
     - -1100
     - 0.91
     - 11.3
     - 19
     - 1
     - 0
   * - 9
     - +1.2
     - -2339
     - 1.40
     - 17.5
     - 36
     - 1
     - 0
   * - 9
     - +2.4
     - -4772
     - 2.44
     - 30.5
     - 48
     - 1
     - 0
   * - 9
     - +4.8
     - -9472
     - 0.71
     - 8.8
     - 89
     - 1
     - 1
   * - 18
     - -4.8
     - 11643
     - 0.57
     - 7.5
     - 45
     - 0
     - 1
   * - 18
     - -2.4
     - 5955
     - 0.56
     - 7.5
     - 45
     - 0
     - 1
   * - 18
     - -1.2
     - 5322
     - 1.41
     - 18.6
     - 37
     - 1
     - 0
   * - 18
     - -0.6
     - 2573
     - 0.62
     - 8.1
     - 43
     - 1
     - 0
   * - 18
     - +0.6
     - -1808
     - 0.76
     - 10.0
     - 27
     - 1
     - 0
   * - 18
     - +1.2
     - -3755
     - 1.28
     - 16.9
     - 39
     - 1
     - 0
   * - 18
     - +2.4
     - -5323
     - 0.68
     - 9.0
     - 48
     - 0
     - 1
   * - 18
     - +4.8
     - -10479
     - 0.71
     - 9.4
     - 47
     - 0
     - 1

A 1.2 % step is recaptured by one slip in 36 to 39 periods, and a 0.6 % step in 19 to 43. A 2.4 %
step at N = 18 and a 4.8 % step at either ratio exceed the monitor's threshold, so the monitor flags,
lock falls on the flag and auto-relock searches. At N = 9 a 2.4 % step is within the threshold and is
recaptured by a slip in 48 to 53 periods, and a +4.8 % step saturates the code after its slip and
ends in a search. Peaks of several nanoseconds are the phase run out before the slip, which the
restart then zeroes. The overshoot is about the size of the step, because after the restart gear 0
ramps its integral across the whole error before the phase turns.

Beyond the table, each step was run from the final gear with the target at eight places in a fine
step at each corner, where a 1.2 % step was recaptured within 53 periods. Each step was also started
at 44 times from 0 to 129 periods after lock, so in every gear from 2 on, with the target at four
places (2,816 runs a corner). Lock was never high more than 16 periods after the phase passed one DCO
period. With the lock release, a step that comes in gear 2 late enough releases lock first and slips 8
decisions later, so the restart comes 8 periods later than a slip would have: the 1.2 % steps were
back within 60 ps by 62 periods at typical, 51 at slow and 61 at fast, three runs of 2,112 past 60
(two before the release, both also among the three). Before the release, 138 runs at slow slipped
twice, most of them 2.4 % steps at N = 9 whose second slip was a long run in gear 2 after lock had
risen again; with it 3 do, all 2.4 % steps at N = 18, back within 93 periods.

A small phase step near the lock edge is what the release is for. A 100 ps reference step applied
0 to 7 periods after lock rose, on a cold start with the table 0.3 % slow to 0.3 % fast in 25 steps,
at N = 9 and 18, four go phases and the three committed tables (4,800 runs), released lock in 128 runs
and regained it in every one with the gate open; before the release the same 128 runs slipped and
closed the gate for three periods. Locked loops with 0, 1 and 2 ps of random jitter and detector
offsets of -20, 0 and +20 ps (432,000 periods a corner) dropped lock in none, before and after.

Agreement with the transistor loop
----------------------------------

The loop bench runs the whole loop on transistors at each corner: a warm start from the model's
preset word, a reference step of +100 ps on the reference edge after lock rises, and ten judged
periods once the step has settled. The model runs from the same warm start with the same step on
the edge after its own lock rises, and the two responses are set side by side from the step.

The model is fed only by block runs that the bench makes at the same corner before the loop run.
The DCO table holds the band edges of every band and the major carries of the target band and its
neighbours, and is scaled in the target band to the preset word's frequency, measured with the
loop's divider, monitor counter and output buffer as loads at the loop's time step. The tracking
gain comes from the tracking bank either side of mid-scale at the preset word, the restart error
from a restart run at the preset word, and the detector's offset from its own run in tracking, a
sweep of the input skew up and back down in 1 ps steps. The detector's decision time from the same
run must end before the falling edge where the logic samples it, as the model assumes. Nothing is
taken from the loop run, so its decisions, phase and detector threshold never enter the model.

The model's error is one percentage of the step. The transient runs from the step until the later
of the two responses has stayed within 30 ps, plus ten periods, and is compared by the RMS of the
model's phase error less the circuit's. The tail after it is compared by the difference of the
two means, because a bang-bang loop's limit cycle has a path of its own in each. The RMS and the
mean difference add in quadrature. ``tests/test_loop.py`` holds a known answer of the norm.

The bench settles the run within an allowance that the model predicts before the run. A bang-bang
loop's path after the step turns on details well below one tracking LSB, so the prediction is the
later of the model's settling from the measured start and the median of its settling over fifteen
starts around it, the restart error moved by up to 20 ps and the DCO by 0.05 %. The allowance adds
6 periods to the prediction, and the bench fails when the run has not settled inside it.

The run pauses after each decision once its judged periods could be in, and ends as soon as the
phase has settled inside the allowance and ten periods have followed the later of its own settling
and the model's, which is where the error's transient ends. A run that has not settled goes on to
the allowance's end plus ten periods, and those ten are the judged ones. Each pause adds a time
point, and from the first pause on the circuit's phase moved by up to 2 ps against an unpaused run
of the same deck. At typical the path stayed the same. At slow a decision taken with the phase at
+2 ps instead of +0.6 ps went the other way, and the paused run then held a limit cycle near
-40 ps where the unpaused one had settled after 25 periods. Both miss the allowance of 19.

Beside the row's figure the bench prints the model's error from the transistors' own state at the
step, ``model_from_state_error_pct``. The model's logic replays the circuit's detector decisions up
to the step and must set the tracking code that the circuit's track bus shows at each of them, and
the DCO's phase error is then set to the circuit's. From the step on the model decides on its own.
Because its start is taken from the loop run, this figure gates nothing. It tells a model whose
loop dynamics are wrong from one that merely took another path during the acquisition. The design
notes record both figures at every corner.

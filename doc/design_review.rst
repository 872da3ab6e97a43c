Design review
=============

The plan was reviewed twice before the circuits were built, each time by reading and hand
calculation against the specification. The first review found DR1 to DR11 and the plan was fixed
before any design work. The second review found R1 to R4 in the fixed plan, and the fixes went into
the first circuits. A third found DR12 to DR16 in the plan as revised after the first loop locked,
a fourth found DR17 to DR24 in the tracking filter's step back up and the loop bench's two-run
form, and a fifth found DR25 to DR29 in the changes that closed the corners.
Each row names the test or run that covers it. A row marked "not built yet"
stands on the pending list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The detector's clear was asserted on the compared edge and released on the restart edge,
       so a slow trial could keep a stale decision, or the restart edge was captured and every
       trial read slow.
     - serious
     - ``ring_enable`` arms the reference side from the falling edge inside the run to the sampling
       edge after R1, then clears the detector and the divider until the restart. ``fast`` sits
       in an output latch that ``clear`` never touches.
     - Restart and detector bench ``benches/restart.py --corner C`` at typical, slow and fast: 2
       fine steps fast then slow and the reverse read 1 then 0 and 0 then 1, a trial with no divided
       edge reads 0, and the restart edge is never captured. Ties at +-20 ps in the model bench's
       detector run. At the crossings ``make crossings`` runs the restart cases only.
   * - DR2
     - Nothing matched the restart path against the reference into ``bbpd``, so the search ended
       1 to 1.8 % fast.
     - serious
     - ``ref_cmp``, the reference through a replica of the restart path in ``ring_enable``.
     - ``benches/restart.py --corner C`` at N = 9 and 18 and both ends of the final band: -32 to
       +67 ps typical, -36 to +18 ps slow, -39 to +71 ps fast, and within 62 ps at the crossings run.
       The model bench prints it at every corner and the model's relock uses it.
   * - DR3
     - One tracking LSB moves the divided edge 10 ps a period, so the bang-bang loop's bandwidth
       was far above 2.5 MHz.
     - serious
     - Fractional bits, first-order sigma-delta dither of the tracking LSB, gears stepping down to
       a tracking gear of about 1/16 and 1/512 LSB.
     - Model jitter-transfer sweep in the ``model`` bench at three corners, with no random jitter
       (1.4 to 1.7 MHz), and the linear known-answer case in ``tests/test_model.py``. The sweep at the
       corner's random jitter waits for the noise estimate.
   * - DR4
     - The lock test on sign changes never held with a one-period latency.
     - serious
     - Lock on acquisition finished, phase captured, a clean monitor window and a tracking code off
       both ends. Half-period decision latency.
     - ``tests/logic/tulvane_ctrl_tb.sv``, the cocotb relock stress at half and one period of
       latency with 0, 1 and 3 ps of jitter, the model's relock at three corners, and the transistor
       cold start. The model has the half-period latency only.
   * - DR5
     - No cycles were budgeted for pulling in the search's leftover error, so lock came at 46
       periods.
     - serious
     - Tracking preset half a fine step slow of mid-scale, the replica of DR2, acquisition gears
       inside the first monitor window, lock table recounted to 34 periods.
     - ``tests/logic/tulvane_ctrl_tb.sv`` residual cases, and the model bench's injected relock at
       three corners (+1 fine step with the corner's and with -80 ps of restart error, -2 fine steps,
       go just before and after a falling edge): 38, 40 and 39 periods at typical, slow and fast
       on the model bench's tables.
   * - DR6
     - A go strobe left lock high through a relock, a short go could be missed, a held go restarted
       the search every period, and a go during a search reset kept bits.
     - serious
     - Go toggles a flip-flop, then a synchroniser and an edge detector. A go during a search waits
       for its end. Lock is low whenever the sequencer is not tracking.
     - ``tests/logic/tulvane_ctrl_tb.sv`` go cases, and the cocotb bench: go pulses of 1 and 2 ns at
       40 phases of an unrelated clock, a go held for 100 periods and a go at every search bit.
   * - DR7
     - Sweeping every code for 16 periods would cost 80 minutes a corner.
     - serious
     - Band edges and carry weights only, one transient per ratio, measured CPU time.
     - Seconds per DCO period at typical and slow, recorded in the README. Whole CI under 30
       minutes: see the README.
   * - DR8
     - ``.noise`` on a running ring linearises an unstable point.
     - serious
     - Noise sources from one stage biased along the cycle, weighted by the impulse sensitivity.
     - Not built yet (the noise estimate).
   * - DR9
     - The fine span was under 1.4 times the band step.
     - minor
     - Band steps of 16 to 18 %.
     - ``benches/dco_core_tune.py`` prints the overlap of every band.
   * - DR10
     - The monitor's read and next window shared a period with no slot to clear the counter.
     - minor
     - A clear slot before each window (see R4).
     - The ``monitor`` bench reads three locked windows at N = 9 at three corners (each 72 counts)
       and a 5 % step up and down in 13.6 periods. ``benches/monitor_counter.py`` reads three windows
       in a row at 450, 900 and 1500 MHz. The logic bench (``python3 benches/logic.py``, the RTL
       around the model's plant on the typical table) reads three windows in a row at N = 9 and 18,
       each within one count of 8N, and steps the reference 5 % up and down under hold at each of
       the eighteen falling edges of two window spacings, at N = 9 and 18. All 72 steps flagged
       within 16 periods, lock fell on the flag's edge and the code stayed still. The bench's counter is
       ideal, so a counter left uncleared between windows is the transistor ``monitor`` bench's.
       DR27 doubled the step points.
   * - DR11
     - A reset during tracking could stop the ring before the output gate closed, sending a runt
       to the tile.
     - minor
     - ``ring_enable`` drops ``en`` only on the second rising edge after ``track_mode`` falls.
     - ``benches/reset_in_tracking.py --corner C``, reset at 20 phases during tracking. The fault is a
       runt from the reset, so each case must lose at most 10 ps of its last pulse to the reset and
       show no pulse at the load under 45 % of the period, the output's duty limit. The bench now
       resets the logic in d_cosim (DR34), and at typical the reset cut the last pulse by at most
       0.45 ps and the shortest pulse was 49.4 % of the period, with the DCO's own duty at 49.6 %
       (schematic). Slow and fast read 0.53 and 0.34 ps and 48.1 and 48.6 % in the bench's former
       form, with one fixed word and ``track_mode`` and ``out_en`` from sources, and were not rerun.
   * - R1
     - With ``en`` high for exactly one period, the deciding edge of a code less than one stage
       delay fast never passed the ring's NAND, so the search misjudged it.
     - serious
     - ``en`` stays high until the falling edge after R1, where ``fast`` is sampled.
     - The cold start's comparison log and ``benches/restart.py``.
   * - R2
     - Lock rose before the phase was captured, and the tracking gear then let the phase drift by
       nanoseconds.
     - serious
     - Gears step down as decisions reverse, and lock waits until the decisions show the phase is
       captured.
     - ``tests/logic/tulvane_ctrl_tb.sv`` and the model check the phase after lock (peak under
       100 ps, every 10-period mean under 60 ps).
   * - R3
     - A fixed replica cannot match a restart delay that contains the ring's NAND, whose delay
       follows the code.
     - serious
     - ``dco_clk`` is taken from the NAND's feedback input, which first rises one full period
       after ``en``, and the NAND is left out of the replica.
     - ``benches/dco_core_tune.py`` prints the restart offset at band edges; ``benches/restart.py``
       at N = 9 and 18 at three corners.
   * - R4
     - A stopped DCO left the last count in the counter, so the monitor reported it as correct.
     - serious
     - The count is read midway through the ninth period and the counter is then cleared
       asynchronously by ``count_clear`` before the next window.
     - ``benches/monitor_counter.py`` reads 0 with the clock stopped high and low, and the
       ``monitor`` bench's stopped DCO flags at three corners.

Third round
-----------

The plan was revised once more after the first loop locked on transistors (warm start and hold,
range targets from the measured corners, the bench table and a CPU budget), and the revised plan
was reviewed by reading and hand calculation in the same way. It found DR12 to DR16.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR12
     - A relock from tracking loses two periods to the ring stop and one before the first trial,
       so it takes 36 periods, not 34, and a few stress cases passed 40.
     - serious
     - The budget counts relock from tracking, and the relock row takes the worst case of a stated
       stress set at every corner.
     - ``model.relock_cycles`` in the ``model`` bench at three corners (16 go phases, restart
       errors of 0, +-80 ps and the corner's own, 8 places of the target within a fine step). The
       cocotb bench relocks 9 to 18 and 18 to 9 from tracking.
   * - DR13
     - Warm start had no check and no way out: a stale word left the DCO outside the tracking
       range with neither lock nor ``cal_fail``, a written 0 ran the ring near 2 GHz, and ``hold``
       froze the search that a flag started.
     - serious
     - A WARM register of its own that refuses bits above bit 9. A warm start whose first window
       flags or whose tracking saturates falls back to a full search as the first attempt.
       ``hold`` acts only while tracking and every search clears it.
     - cocotb: a good word, words 6 % off either way, a word of 0, a refused write, hold then a
       flag with and without ``auto_relock``.
   * - DR14
     - The code 0 target keeps 940 MHz only if the drawn core loses less than 9 % beyond the wire
       estimate.
     - serious
     - Wire loads from a floor plan with the kit's footprints (``doc/wire_loads.rst``), and the
       layout must keep 0.9 of the estimated schematic's speed.
     - ``benches/dco_core_tune.py`` with wire loads at three corners. The drawn core's ratio of
       extracted to estimated speed: not built yet (the DCO core's layout).
   * - DR15
     - A trial can run far above its target, up to 1.3 GHz, where a divider that drops counts
       sends the search to code 0.
     - serious
     - The divider, ``ring_enable``, ``bbpd`` and ``monitor_counter`` must count and decide right
       up to 1.1 times the lower of 1.3 GHz and code 0, and a faster trial must still read fast.
     - ``benches/divider.py --at-speed`` at three corners and the crossings, and the band-trial case
       of ``benches/restart.py`` at three corners.
   * - DR16
     - The CPU plan was under the measured cost, and CI may land on two cores.
     - serious
     - Every bench budgeted as seconds per period times periods; the loop bench characterises only
       what its comparison needs; the monitor's steps run on a smaller deck.
     - ``.ci/run`` prints each bench's CPU time, and the README records them and their total.

Fourth round
------------

The tracking filter's step back up and the loop bench's choice between the whole transistor run and
the specification's two-run form changed the plan, and the change was reviewed by reading, hand
calculation and model runs in the same way. It found DR17 to DR24.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR17
     - With a run of ten in the final gear too, the final gear's own limit cycle stepped the gear
       up 25 times in 1000 periods at typical and N = 18, and with 1 to 2 ps of random jitter the
       jitter transfer read 1.84 to 2.15 MHz, over the plan's 2.0.
     - serious
     - The final gear steps up after fifteen. The same cases read 1.43 to 1.56 MHz.
     - ``model.tracking_bw_mhz`` at three corners without random jitter. With the corner's random
       jitter: waits for the noise estimate (DR3).
   * - DR18
     - The model's step set stepped only 1 to 12 periods after lock, so it never tried a step in
       the final gear, where the filter without the step back up takes 143 to 183 periods.
     - minor
     - Steps 300 periods after lock join the set.
     - ``tests/test_model.py``, every case within 45 periods.
   * - DR19
     - The loop bench took the two-run form at every corner, where the specification allows it
       only for a whole run over 30 minutes. The whole run was estimated to fit at typical and
       fast.
     - serious
     - The bench estimates the whole run from the model's plan and the measured CPU-seconds a
       period and takes the two-run form only past 30 minutes. Whole runs at typical and fast then
       took 36 and 38 CPU-minutes, so every corner takes the two-run form, and the typical whole
       run is kept as a run outside CI.
     - ``tests/test_loop.py``; the loop bench prints the form it took at each corner.
   * - DR20
     - In the settling run the DCO is fitted from the same table that the model uses, so the
       model's agreement there cannot show an error in the table.
     - serious
     - The whole transistor run at typical, outside CI, compared with the model at 14.2 %. In CI
       the settling run is the only run with the step, and the figure says so.
     - ``loop`` bench at three corners; the README names the run of each figure.
   * - DR21
     - At slow the static phase error comes from a run whose DCO and divider are behavioural,
       and the ten transistor cycles right after lock have not settled (their mean reaches 64 to
       85 ps in the model).
     - serious
     - The figure comes from the settling run, which the specification's two-run form names, and
       the ten transistor cycles' mean is printed beside it. The whole transistor run at typical,
       outside CI, read 4.3 ps.
     - ``loop`` bench at three corners.
   * - DR22
     - The settling allowance of 40 periods was under the model's worst of 41 to 44 periods with
       the DCO shifted by parts of an LSB.
     - minor
     - 50 periods, and 60 since a settling run at typical took 46.
     - ``tests/test_loop.py`` run plan.
   * - DR23
     - The settling run also made the output buffer behavioural, which the two-run form does not
       allow and which was fitted to nothing.
     - minor
     - The output buffer stays on transistors.
     - ``tests/test_loop.py``
   * - DR24
     - A restart in another cycle than planned, or a judged window with too few time steps, went
       unnoticed.
     - minor
     - The bench fails on either, at fewer than 40 steps a DCO cycle.
     - ``benches/loop.py``

Fifth round
-----------

The changes that closed the corners (the settling run's load, its longer allowance, the replica's
loads and the monitor's step points) were reviewed in the same way, against the runs they came from.
It found DR25 to DR29.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR25
     - The settling run with only the output buffer's input gates on ``dco_clk`` restarted with
       0.9 ps more restart error than with the whole buffer, and at typical the same case then
       settled in 46 periods
       where it had taken 30, with 17.8 % of model error where it had read 11.9 %. The gates changed
       what the run judges, and the two-run form makes only the oscillator and dividers
       behavioural.
     - serious
     - The settling run keeps the whole output buffer, as DR23 has it. Its CPU cost stays on the
       pending list.
     - ``tests/test_loop.py``, ``loop`` bench at three corners.
   * - DR26
     - The model error was the RMS from the step to the end of the run, so the longer run of 60
       periods to settle would have lowered it through the locked tail: the typical trace read 17.8 %
       over its 64 periods and 20.8 % over the first 40.
     - serious
     - The model is compared over a fixed 64 periods from the step, the span of the runs before the
       allowance grew, whatever the run's length.
     - ``tests/test_loop.py``
   * - DR27
     - All nine step points sat after one window opening, so a monitor that compares only every
       other read passed with one parity of the windows and took up to 25 periods with the other.
     - minor
     - Eighteen step points over two window spacings.
     - ``python3 benches/logic.py``
   * - DR28
     - The copies of the divider's wire loads in the replica counted each replica node's wire twice,
       since every node already carries its own route, at least the divider's.
     - minor
     - The copies and their trim were taken out.
     - ``benches/restart.py --corner C``
   * - DR29
     - The settling run's restart error differs from the ten transistor cycles' by 13 to 28 ps (37.1
       against 9.4 ps at typical, N = 9), so the stand-ins' first divided edge is off the
       transistors' by up to a third of the restart budget.
     - minor
     - Not fixed yet. Both figures are printed side by side (``settling_restart_error_ps`` and
       ``ten_cycle_restart_error_ps``), and the row stands on the pending list.
     - ``loop`` bench

Sixth round
-----------

After the loop had been closed at three corners on the schematic, the built design was read side by
side by three reviewers, each hunting one kind of fault: the circuits, the benches and their
figures, and the logic with the model. They read the schematics, benches, RTL and model and ran
short one-thread checks of their own. It found DR30 to DR46. DR30 to DR32 belong to the drawn DCO
core, DR33 to DR37 and DR46 to the logic's repairs, and DR38 to DR45 to the corners and the CI
budget.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR30
     - The extracted core will miss the top of the range at slow. Without its wire capacitors the
       schematic runs code 0 at 1192 MHz at slow, and the estimated loads take only 5.8 % of that,
       while 60 fF more on each ring node gives 887 MHz.
     - serious
     - Draw the ring and one band path first and measure them extracted. The extracted core must
       give at least 990 MHz at code 0 at slow and at most 410 MHz at the last code at fast.
     - The drawn core's DCO bench at three corners. Not built yet (the DCO core's layout).
   * - DR31
     - No net between blocks carries a wire load, and the replica loads its copy of ``dco_clk``
       with 2.7 um of gate where the real fan-out is 8.5 um, which would take the restart error
       at fast past 80 ps.
     - serious
     - Top-level wire loads on ``dco_clk``, ``en``, ``ref_cmp``, ``div_clk``, ``arm``, ``clear``
       and ``ref_clk``, and the replica loaded as the real fan-out.
     - Restart bench at three corners with the top-level loads. Not built yet (the DCO core's
       layout readies the core and its loads).
   * - DR32
     - 24 of the DCO core's devices have finger widths off the kit's 5 nm grid, which the PCells
       snap, so LVS would disagree with the schematic.
     - serious
     - The layout draws each of the 24 fingers as the PCell floors it, 0.06 to 0.22 % narrower than
       the schematic, inside LVS's 1 %. The same widths on the grid in the schematic moved relock at
       slow from 40 to 41 cycles (design notes).
     - ``signoff run signoff/dco_core.toml`` in CI: LVS, 166 devices and 26 ports match.
   * - DR33
     - The falling-edge decision path from ``fast`` through the filter's adders and the sequencer
       takes 14.9 ns on the slow library against 10 ns.
     - serious
     - Both outcomes of each decision computed a period early, ``fast`` only selecting. The
       sequencer's registers are worked out for both values of ``fast`` and of the monitor's
       verdict, the count meets bounds precomputed from the ratio and threshold, and saturation
       is read from the registered code. The register file stays on the rising edge, and its
       outputs reach the falling-edge logic only through final selects or short paths. The slip
       and restart of DR46 take the same form.
     - ``make sta`` on the synthesised netlist with no wires, 5 % derate, run of 549b891: setup
       slack +0.157 ns at slow and +1.622 ns at fast, hold +0.212 and +0.043 ns. Before the
       slip and restart (785676a) the slow corner read +0.620 ns, before the lock release
       (c35ab68) +0.218 ns, and the RTL before the change (d1ce439) read -9.118 ns at slow.
   * - DR34
     - A reset during tracking applies code 0 to a running ring for one to two periods, and every
       check is off during reset.
     - serious
     - Band, fine and track held until ``en`` has fallen: ``code_map`` has no reset of its own and
       loads only once three rising edges after a reset have found the ring idle. Checks kept on
       through reset.
     - The cocotb case ``reset_pulse_in_tracking`` resets a locked loop 300 ps before and 100 ps
       after each reference edge, for 1 ns and for three periods, with ``ring_enable`` seeing
       ``track_mode`` 500 ps late, and the band checks of the cocotb harness and
       ``tests/logic/tulvane_ctrl_tb.sv`` now run through every reset. ``python3 benches/logic.py``
       reads no failure and no violation, and the planted faults ``logic_codes_not_held`` (codes
       cleared on the reset's first falling edge) and ``logic_codes_held_two_edges`` are counted.
       The model replays two resets in tracking bit for bit with the RTL. ``python3
       benches/reset_in_tracking.py --corner typical`` drives the codes from the RTL in d_cosim
       through 24 resets: no code step while the ring ran, the codes moved 9.6 ns or more after
       ``en`` fell, and the DCO period stayed within 0.13 % (schematic, commit c4d0785). The
       former ``code_map`` on a copy read 5 code steps in each of 6 resets, codes moving 31 to 41
       ns before ``en`` fell and the period 42.7 % short. Slow and fast not run.
   * - DR35
     - Auto-relock latches the ratio on every start, so a written ratio without a go is taken by a
       relock.
     - serious
     - The ratio is latched only when a go is accepted, in the RTL and in the model's logic.
     - cocotb ``ratio_waits_for_go``: locked at 9 with auto-relock, RATIO 18 written without a
       go and the DCO stepped 5 %, the relock stays at N = 9 with a count of 72, and the next go
       locks at 18. ``tests/test_model_rtl.py`` replays the same sequence from the model in the
       RTL and finds no difference.
   * - DR36
     - The kept-bit counter misses a search restarted by a go, and the harness drives its plant
       from the search word, not from ``band_sel`` and ``fine``.
     - serious
     - Count every change from search to hold or warm start without ``search_done``, in the
       cocotb harness and the SystemVerilog bench. The harness's DCO runs on ``band_sel`` and
       ``fine``, read back through the band select of the DCO benches, and a ``band_sel`` other
       than that select of the word's band fails the case.
     - ``tests/faults/logic_go_accepted_in_search.patch`` puts the DR6 bug back, and
       ``tests/test_logic.py`` applies it to a copy and expects the count above 0. In
       ``go_during_search`` it counts 9, where the count before this change read 0 and every
       other check of the case passes.
   * - DR37
     - A bounced go is lost, and the go path is unconstrained in timing.
     - minor
     - The shortest go and the spacing of its rising edges are given in the README's interface
       section, and a go that can bounce must be debounced at its source. ``go`` as its own
       asynchronous clock in timing.
     - cocotb ``go_bounce``: two rising edges 2 ns apart at 40 phases are lost at 36 and taken
       as two gos at 4, the loop locked at the ratio of the last accepted go each time.
       ``go_spacing``: two 1 ns gos 40 ns apart give two searches at all 40 phases. ``make sta``
       (run of c35ab68): a 2 ns maximum delay from the toggle to ``go_capture`` with 1.28 ns of
       slack at slow, and the toggle's minimum pulse width 0.831 ns at slow with 0.5 ns edges.
   * - DR38
     - The relock stress set spent 16 go phases that fold into two cases, with no detector offset
       and no jitter, while the row's margin was one to two periods.
     - serious
     - Two go phases, just before and just after a falling edge, detector offsets of -20, 0 and
       +20 ps, and seeded reference jitter of 1 and 3 ps rms. The go synchroniser's first flip-flop
       moved to the rising edge, so a go after a falling edge is taken a period sooner.
     - ``model.relock_cycles`` in the ``model`` bench at three corners, and 18 cocotb relock cases
       at the set's corners. In the CI run the worst reads 38, 40 and 38 at typical, slow and fast,
       met at slow with no margin. On tables from the same bench at ``reltol`` 1e-4 it read 39, 41
       and 37, and three recorded changes to the acquisition gears did not gain a period without
       breaking the logic bench's phase bounds (design notes).
   * - DR39
     - The loop bench took the two-run form where the whole run fits, and its model was fitted to
       the run, so the model was never compared with transistors.
     - serious
     - One whole transistor run a corner, stepped on the reference edge after lock rises, ten judged
       periods once the phase has settled inside an allowance from the model (the run ends there),
       and a model fed only by the bench's own block runs. Both decision signs and the tracking
       code's answer to each are checked.
     - ``loop`` bench at three corners. The model's agreement and the slow corner's settling stand
       on the pending list.
   * - DR40
     - The model error was an RMS over 64 periods, most of them limit cycle after the step had
       settled.
     - minor
     - RMS over the transient until the later of the two has settled plus ten periods, and the tail
       after that compared by its mean, the two added in quadrature.
     - Known-answer tests in ``tests/test_loop.py``; the norm is stated in the model document.
   * - DR41
     - The monitor's 5 % step came 4 periods into a window, the easy case.
     - minor
     - Steps at 1, 1.5 and 5.5 periods into a window, up and down. The judged figure is the bound
       over the whole spacing from the points either side of the change of window.
     - ``monitor`` bench at three corners in the CI run: bound 16.08 to 16.11 cycles, worst step
       point 12.1.
   * - DR42
     - The widest DCO gap was read at superposition predictions while the superposition error was
       3 to 4 fine steps and only printed.
     - minor
     - The table adds the fine bits' capacitances and reads each band's measured curve. The gap is
       bounded from measured carries and band ends alone, and the bench fails where a checked code
       errs by more than half a fine step.
     - ``model`` bench at three corners in the CI run: checked codes within 0.11 to 0.16 step, gap
       bound 0.94 to 0.99 steps.
   * - DR43
     - The divider's at-speed run at slow used the 1.03 GHz target instead of the measured code 0.
     - minor
     - Code 0 from the DCO bench's tuning curve at every corner.
     - ``python3 benches/divider.py --corner C --at-speed``: 1430, 1232 and 1430 MHz at typical,
       slow and fast, N = 9 to 18 all counted right.
   * - DR44
     - Block runs used ``reltol`` 1e-4 and the loop decks 1e-3.
     - minor
     - One setting in the bench module. At 1e-3 the DCO's widest gap moved by more than a tenth of
       its margin, but at 1e-4 the loop decks took CI past its wall time, so the setting is 1e-3 and
       the gap's simulator error stands on the pending list.
     - The DCO bench at both settings, recorded in the design notes.
   * - DR45
     - CI cost 259 CPU-minutes on two cores, over what a two-core machine finishes in 120 minutes.
     - serious
     - The whole-run loop bench ended once settled, the DCO table from one stepped transient a
       band, the detector's bracket stopped once decided, the monitor's decks started locked, its
       step points cut to three a direction with their bound judged, and its locked run without
       the output buffer.
     - Two-core ``.ci/run`` on a clean clone of 333b17d: 142.4 CPU-minutes in all, 138.7 of them
       bench runs, and 72 minutes of wall time. The README's CPU table gives each bench.
   * - DR46
     - Loss of lock is seen only by the monitor and a saturated code. Locked at N = 18 at typical
       in the model, a -1.2 % step of the DCO's frequency swings the phase to +7.7 ns and back over
       some 250 periods with lock high and no monitor flag.
     - serious
     - A run of 20 equal decisions in lock is a lost phase, and a run above gear 3 steps the gear
       straight to gear 3, which ends the final gear's own runs by 15. In gear 2, 8 or more
       decisions into it, the run releases lock: the gear steps up to 1 with the ring running and
       ``out_en`` high, and lock rises again at gear 1's reversal. A run of 28 in gear 1 while
       regaining, or of 20 in any other gear (in gear 3 also 8 decisions into it), is a slip, which
       drops lock without the sticky loss, stops the ring and restarts it on a reference edge with
       the codes kept, and the filter goes on from gear 0. ``out_en`` is low for the three periods
       of the restart and high through the rest of the recapture unless the monitor flags or the
       code saturates. STATUS bit 15 records a release or a slip.
     - ``frequency_step`` in ``tests/cocotb/closed_loop.py`` (16 cases, the harness counts
       ``lock_on_lost_phase`` and ``slow_recapture`` violations on every period, both 0, with planted
       bugs for each in ``tests/test_logic.py``), the step table of ``python3 -m model.figures``
       (``frequency_step_violations`` 0 at three corners) and ``tests/test_model_frequency_steps.py``.
       A 1.2 % step is recaptured in 36 to 39 periods at typical in the model and 41 to 46 in
       cocotb. ``tests/test_model_rtl.py`` replays a slip and its restart into the RTL, a release
       regained with the ring running after a 100 ps step four periods into lock, and a -1.2 %
       step in the lock gear that releases and slips 8 decisions later; both fail on the rule
       before the release. The relock stress set is unchanged case for case at three corners.

Found later
-----------

Faults found in the built design after the sixth round, each with its test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR47
     - The drawn core's own size table drifted from the schematic, and CI never ran the core's
       configuration.
     - serious
     - The layout reads every size from the schematic's netlist, and CI runs both configurations.
     - LVS of ``signoff/dco_core.toml`` in CI.
   * - DR48
     - The period-deviation row read as the whole lock, but its ten periods follow the settled
       step.
     - minor
     - The row and the interface section say which periods it covers.
     - The loop bench's judged periods.
   * - DR49
     - At the tracking bank's 63/64 carry the weighted switch inputs delayed bit 6 by 100 ps behind
       the top level's drive, moving a locked period up to 57 ps.
     - serious
     - Matched input inverters with dummy gates ahead of weighted predrivers.
     - The ``track_carry`` row at three corners.

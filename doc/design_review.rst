Design review
=============

The findings below come from a review of the plan of asdm1 against the statement of work,
made before design work began. Each was shown with a failing case, and the plan was mended
for each. No limit of the specification was eased. The table keeps the finding, its
severity, the fix and the test or run that covers it. Where the covering test is not written
yet, the table says so, and the part stays on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The loop balances the DAC current, but the edges were read at the comparator output,
       ahead of a single-ended starved delay and the level-down. A rise and fall skew of 105 ps
       in a plain inverter gives -49.6 dBc of second harmonic at the typical corner, and the
       skew's shift with VDDA limits PSRR to 21 dB.
     - blocks SFDR, SNDR and PSRR
     - level_down is driven by the DAC driver pair, the delay stage is differential, the
       outputs are a complementary pair and the skew from the DAC drivers to the pins is
       budgeted at 10 ps at every corner
     - the event simulation with 40 ps more rising than falling delay on the read path, at
       62.5 MHz and M = 0.5, reads -58.1 dBc of second harmonic, and the same skew inside the
       loop leaves the DAC balanced (tests/test_measure.py). current_comparator's delay stage
       and DAC drivers are two channels that mirror each other device for device
       (tests/test_current_comparator.py), and its bench prints the skew of the driver pair's
       crossing at every corner (the current_comparator report). The idle bench prints skew_ps,
       from the DAC driver pair's crossing to pwm's own VDDD/2 crossing, at every point and
       mismatch sample on the extracted asdm1: 4.4 to 11.3 ps at the nine points and 2.2 to
       28.9 ps over the 40 samples at tt in the sign-off run at commit d19f855, over the plan's
       10 ps, which stands as the listed miss miss:idle:skew_ps. The tone bench reads its rows at
       pwm and prints the HD2 of its own skew beside them. The PSRR bench is not written yet
   * - D2
     - Full scale is I_dac times the converter's effective resistance. With I_dac from a
       constant-gm reference it spans 0.78 V at ff_cold to 1.38 V at ss_hot, so a fixed tone
       sits 2.2 dB off its level.
     - sign-off held at the wrong level
     - I_dac is made as a reference voltage over res_high_po matched to the degeneration, and
       the tool predicts the converter's effective resistance at every corner
     - the vi bench holds the measured transconductance to the prediction of its corner
       (row vi_gm). current_comparator makes I_dac as vref over R_dac, a chain of the
       degeneration's own segments, and the comparator bench holds the DAC current within 5%
       of vref over R_dac through the source mirror at every corner (row comparator_dac). full_scale_v from the duty cycle at two DC levels reads back the full
       scale of the event simulation (tests/test_measure.py). The tone_level row holds the tone
       bench at -5.91 to -5.98 dBFS at the corners and -6.17 to -5.67 dBFS over the samples in
       the sign-off run of CI at commit c490b5d, and the tone's full scale at tt read 0.9921 V
       against 0.9971 V predicted. The long form's DC phase read 1.000 V against 0.9929 V on
       the views of commit 1b95aa7 (make study-tone-long)
   * - D3
     - The locked corners pair high resistors with 125 C and low with -40 C. At -40 C with
       high resistors, or 125 C with low ones, the idle frequency lands 2% inside the window,
       where no corner looks.
     - hides a miss of the idle frequency
     - idle frequency and supply current are held at -40, 27 and 125 C at every corner
     - the locked rows idle_frequency and supply_current hold the idle bench on the extracted
       asdm1 at every corner at -40, 27 and 125 C. In the sign-off run at commit d19f855 the
       nine points read 46.6 (ss_hot, 125 C) to 79.8 MHz (ff_cold, -40 C) and 0.61 to
       1.30 mA (the asdm1 report)
   * - D4
     - The noise budget counted only the input pair. Every current source on the summing
       nodes is referred to the input through 40 uS, and flicker noise of small devices
       dominates at 100 kHz.
     - erodes the SNDR margin and makes the simulated SNDR optimistic
     - a budget of 130 nV/rtHz with the summing-node sources long and large, and the trrandom
       density set from a noise run of the whole front end
     - a Gaussian trrandom source of 20 ns step and sigma = en/sqrt(2 Ts) reads an in-band
       density within 10% of en^2 in ngspice (tests/test_behavioural.py). The tool's estimate
       of the input-referred noise of vi_converter and gmc_integrator, flicker and the
       converter's tail sinks included, is held within 10% of a .noise run of the two
       schematics at tt (tests/test_gmc_integrator.py). In the sizing at commit f4d9642 both
       give 154 nV/rtHz averaged over 1 kHz to 1 MHz, above the budget of 130, and the tail
       sinks give 126 of it, so the
       budget stands as the listed miss miss:noise:front_end_budget (the gmc_integrator design note).
       current_comparator's DAC source, its mirror diode, its sinks and their resistors add
       48.5 nV/rtHz at tt by the tool's estimate, for 161.4 with the front end, in the sizing
       at commit 77481c6 (the current_comparator report). The DAC's own estimate has no
       .noise check, because the DAC is switched and .noise sees one state
   * - D5
     - At default tolerances the rise and fall delays of a starved stage were off by 34 ps,
       which alone is -59 dBc of second harmonic.
     - sign-off passes or fails for numerical reasons
     - every bench runs with reltol=1e-4 ([spice] options of signoff/asdm1.toml)
     - the option is set for every bench. The vi bench read the same HD3, HD5 and
       transconductance, to 0.001 dB and 0.001 uS, at reltol=1e-5 and a 2 ns step
       (make study-vi-accuracy, outside CI, run on 2026-12-20 with the views of commit
       ca38c8f). The comparator bench's rising and falling delays at its maximum step of 20 ps
       and at 1 ps differ by at most 3.1 ps at every corner on the extracted netlist (make
       study-comparator-accuracy, outside CI, run on 2026-12-21 on the views of commit
       134c1de, the current_comparator design note). At 50 ps they differed by up to 12.3 ps, so the
       step was cut. The tone bench at tt at reltol=1e-5 and a 20 ps maximum step read SNDR
       59.44 dB and SFDR 60.62 dBc against 59.16 dB and 60.32 dBc at the bench's own settings,
       0.28 and 0.31 dB apart (make study-tone-accuracy, outside CI, on the views of commit
       1b95aa7 before the DAC's cascodes, 194,875 time points in 4,185 s of analysis on a
       loaded machine).
   * - D6
     - At reltol=1e-4 the planned runs took 65 minutes on 2 cores with the build, over the
       hour, before the faults' rebuilds.
     - breaks CI
     - shorter records, 6 mismatch samples, a 20 ns noise step, capacitance-only extraction,
       budgets measured at ff_cold and the wall time printed
     - .ci/run prints the wall time of the tests and of the sign-off, and each bench's report
       gives its CPU time and time points at ff_cold (the vi_converter report for the vi bench)
   * - D7
     - The thesis prints beta = M fc/(4 fm) = 4 for its worked case, while its own equation
       3.63 gives beta = M^2 fc/(4 fm) = 2.
     - wrong predictions
     - the tool uses M^2, and the printed figure stays a listed miss
     - the worked-case tests reproduce the printed beta = 4 and beta_M = 0.79 and give the
       tool's beta = 2, whose sideband weights the event simulation follows within 0.015 of
       the carrier's 4/pi, where beta = 4 misses by more than 0.3 (tests/test_theory.py). The
       statement of work's beta = 4 is the listed miss miss:test:worked_case_beta
   * - D8
     - The oscillation check K Td >= pi/2 took K as a gain without unit, so it passed or failed
       every design.
     - the oscillation check is meaningless
     - K = g_c/C_int in rad/s, so asdm1 needs g_c of at least 0.63 mA/V
     - unit cases at 0.628 and 0.629 mA/V either side of pi C_int/(2 Td) = 0.6283 mA/V at
       4 ns and 1.6 pF, and K = 3.94e8 rad/s at 0.63 mA/V (tests/test_theory.py). The gmc
       bench holds g_c of gmc_integrator to at least 0.7875 mA/V, the plan's 0.63 mA/V times
       a margin of 1.25, on the extracted netlist at every corner (row gmc_gc), and prints the
       unity-gain frequency from which K Td follows (the gmc_integrator report)
   * - D9
     - The idle bench needed 40 edges in its record, so a slow or stopped loop gave an error
       and a planted fault that stops the loop counted as no catch.
     - breaks fault catching
     - fc from the whole periods found, and fc_mhz = nan with its reason under three edges
     - a behavioural ngspice loop of 4 ns reads 62.5 MHz, the same loop at 16 ns reads
       15.6 MHz, and a loop overdriven until it stops prints fc_mhz = nan with its reason,
       each with exit status 0 (tests/test_behavioural.py), and the idle post prints nan for a
       stopped loop without an error (tests/test_bench.py). The faults comparator_input_shrunk
       and comparator_input_shrunk_window must fail idle_frequency_prediction and
       idle_frequency; in the sign-off run at commit d19f855 the first read 21.7 to 24.4% at
       the three corners
   * - D10
     - Copying the locked pending list whole fails CI at once, because the sign-off fails a
       row under which nothing fails.
     - breaks CI
     - the project's pending list holds only rows that cover a present miss
     - every CI run, which must end SIGNOFF OPEN and not FAIL
   * - D11
     - Views written in place and compared in CI repeat a comparison that the sign-off makes,
       and its rebuilt check errors when committed and built views are one file.
     - breaks the rules and CI
     - views are generated into build/views, and the committed copies are held equal by
       [[rebuilt]] entries
     - the rebuilt check of every sign-off run. It was also run once after a one-value edit of
       the committed vi_converter netlist, and failed.
   * - D12
     - The level-down's last stage runs on VDDD, but every corner held VDDD at 1.8 V.
     - hides skew at the pin
     - vddd is a corner parameter: 1.8 V at tt, 1.62 V at ss_hot and 1.98 V at ff_cold
     - the level bench runs at every corner, and its row level_skew holds pwm's rise less fall
       delay within 10 ps at every corner with VDDD at 1.62, 1.8 and 1.98 V each, on the
       extracted level_down (signoff/asdm1.toml, the level_down design note). level_down's pull-ups
       and pull-downs are all NMOS gated by the 3.3 V driver pair, so their drive does not
       follow VDDD. The modulator's benches, which will carry vddd too, are not written yet

Second review
-------------

A second reading of the plan against the specification gave the cases below. Each was
checked against the plan, and R3 against the measurement as well.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tone rows were to be read at the crossing of pwm and pwm_b, where equal delays of
       both outputs cancel, but the decimator samples pwm alone. At VDDD = 1.62 V the
       level-down's pull-up has little gate drive, and 200 ps more rise than fall delay at
       63 MHz and M = 0.5 gives -44 dBc of second harmonic on pwm that no row would see.
     - blocks SFDR and SNDR at the decimator
     - the binding tone figures are read at pwm's own VDDD/2 crossing with the decimator's
       input load on the pin, and level_down is sized for equal rise and fall delays on that
       pin at every corner
     - level_down is sized on the schematic for the least worst skew at pwm's own VDDD/2
       crossing over the corners, with the decimator's input load of 15.3 fF on each pin
       (a sky130_fd_sc_hd__dfxtp_1 D input and 100 um of met2). The level bench prints the
       delays at pwm, at pwm_b and at the pair's crossing, and the rows level_skew (every
       corner at each VDDD) and level_skew_mismatch (6 samples at tt) hold pwm's skew within
       10 ps on the extracted cell (the level_down report). The synthetic records of
       tests/test_level_down.py read known rising and falling delays of pwm and pwm_b back
       in both orders. The tone bench reads its figures at pwm's own crossing with the pair's
       and the driver pair's beside them (the report *asdm1: predicted against simulated*)
   * - R2
     - Start-up was counted as tested because every bench starts from a supply ramp. A ramp
       short enough for the benches injects enough current through the mirror gates to start
       a self-biased reference whose start-up circuit does nothing, while a real rail rising
       in 1 ms does not.
     - a dead modulator on silicon
     - bias_reference gets a bench with a 1 ms VDDA ramp and one started from the forced
       zero-current state at full VDDA, each at every corner and at -40 C, each required to
       reach the nominal current
     - bias_reference's start-up benches bias_ramp (VDDA from zero in 1 ms) and bias_forced
       (the core held at zero current by switches on its gates, then released at full VDDA)
       run at every corner and at -40, 27 and 125 C, and their rows bias_startup_ramp and
       bias_startup_forced hold every output within 5% of its prediction at the end of the
       run (the bias_reference report). The fault bias_startup_removed leaves the start-up
       device out of the generated netlist and layout, and the faults check requires
       bias_startup_forced to fail on it, which it did with every output 100% low at all nine
       points in the sign-off run at commit 60fdd7a. Runs of the schematic without the
       start-up device left the outputs at 3 pA after a 1 ms ramp at -40 and 27 C at every
       corner (the bias_reference design note)
   * - R3
     - A signed error of the idle frequency (simulated less predicted, over predicted) meets
       a maximum of 15% by being negative, so a loop slowed by extraction or by a shrunk
       comparator input, 45 MHz against 63 MHz, would pass.
     - a wrong prediction passes
     - fc_error_pct is the magnitude of simulated less predicted, over simulated, in percent
     - predictions 14.9% and 15.1% off on each side of the simulated figure, and 45 MHz
       against 63 MHz reading 40% (tests/test_measure.py)

Third review
------------

Before the modulator was assembled, its loop of the first three cells was run on their
extracted netlists to measure what a modulator bench costs and how the loop distorts a tone,
and the amended plan was read once more against its budgets, limits and mode changes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4
     - ``tran 20p 1.5u`` takes 20 ps as its maximum step, so the loop study ran about 40 times
       the idle bench's budget. A 200 ps maximum step gave the same idle frequency within
       0.003% at a sixth of the time, while 1 ns, ``reltol=1e-3`` and ``bypass=1`` did not.
     - breaks CI
     - a 200 ps maximum step, written out, for every modulator bench, and an accuracy study
       of the tone bench at ``reltol=1e-5`` and 20 ps
     - the idle, startup and tone decks are tested to write ``tran 20p ... 0 200p``
       (tests/test_bench.py), and the report *asdm1: predicted against simulated* gives the
       idle and tone benches' analysis time and time points at ff_cold against their budgets.
       ``make study-tone-accuracy`` reruns the tone bench at tt at ``reltol=1e-5`` and a 20 ps
       maximum step, outside CI (its figures are in the design note *asdm1*, section Tone)
   * - R5
     - From a 200 ns supply ramp the extracted loop was still 0.2% fast and falling after
       0.6 us, and at ff_cold it read 80.33 MHz against 82.22 MHz from the operating point.
     - wrong idle figures, or benches too long for CI
     - the modulator's benches start from the DC operating point with a kick, and the startup
       bench runs from a ramp at every corner
     - the idle bench starts from the operating point (tests/test_bench.py checks that its deck
       holds no ``uic`` and no initial condition), and the startup bench's rows
       startup_frequency and startup_frequency_prediction hold its idle frequency to the window
       and to the prediction at every corner. The design note *asdm1*, section Start-up, names
       what settles slowly
   * - R6
     - The sign-off needs about 194 CPU minutes, 97 minutes on a 2-core machine.
     - breaks CI on a small machine
     - the budget is counted in CPU minutes, at most 200, printed from the operating system
       on every run, and the 2-core projection stays a listed miss while it exceeds 60 minutes
     - .ci/run prints the wall time of the build, the tests and the sign-off and the
       sign-off's CPU time, and the asdm1 report gives the 2-core projection of the measured total.
       On the merged extraction the CI run at commit 0ba1068 took 62.2 CPU minutes, 31.1 on
       2 cores, and the projection stays listed until the psrr bench is in CI (R17)
   * - R7
     - 250 MOSFETs would cut a run only to 0.71 of its time, not half, because three quarters
       of it is device evaluation.
     - breaks the budget
     - at most 200 MOSFETs in asdm1's extracted netlist
     - the benches simulate the project's own extraction, with parallel fingers merged and
       shorted dummies dropped (R16), and the asdm1 report counts its MOSFETs beside Magic's:
       123 against 452 in the CI run at commit 0ba1068. The cells are not redrawn for the cost
   * - R8
     - The psrr record started where the DC phase ended, so the filter carried the DC level
       into the 100 kHz bin.
     - a false failure at every corner
     - settling and the cascade's reach between the DC phase and the record
     - not written yet (unbuilt:bench:psrr)
   * - R9
     - One frozen draw of the noise source sets the SNDR of a one-period record.
     - a wrong pass or fail of SNDR
     - the noise source recorded, its draw removed and counted at its expected power
     - the tone bench writes its source with ``wrdata``, and ``measure.tone_figures`` passes
       it through the same cascade and FFT, takes its draw out of every bin of the band
       through the tone's measured transfer and counts en^2 over the band instead. Event
       simulations of the relay loop with a held Gaussian source and an HD3 of -66 dBc read
       SNDR, SFDR and HD3 back within 0.5 dB for four seeds, SNDRs of 54.8 and 55.2 dB within
       0.1 dB, and six seeds scatter by more than 2 dB when the draw is left in
       (tests/test_measure.py)
   * - R10
     - ngspice's own time counts would print about 190 CPU minutes for about 118.
     - a wrong budget figure
     - the sign-off's CPU time taken from the operating system
     - the Makefile's check target prints the user and system time of ``signoff run`` and every
       process it starts, from bash's ``times``
   * - R11
     - The extracted loop made HD3 of -57 dBc at a -6 dBFS tone, against -93 dBc from the
       converter alone.
     - blocks SFDR
     - a budget of -68 dBc for the loop's own HD3, its source found and predicted
     - the source is the DAC's own edges (the design note *asdm1*, section Tone). Three
       attempts are recorded below the table. The tone bench's rows sfdr and sfdr_mismatch
       hold the result at every corner and over 6 samples at tt
   * - R12
     - The 625 kHz bin held about -74 dBFS at either tone level, a leak of something that
       still settles.
     - a false SFDR or SNDR
     - the tone bench shows that its record is settled
     - the tone bench prints drift_dbfs, what the change of pwm's filtered value over one
       record, with the source's own change taken out, leaks into the 625 kHz bin. Event
       simulations read a ramp of offset at either sign within 2% and a settled loop below
       -100 dBFS (tests/test_measure.py). The long form (``make study-tone-long``) reads eight
       periods against the short form's one
   * - R13
     - The loop alone gave a PSRR of 43 to 44 dB against the row's 45.
     - blocks PSRR
     - each path from VDDA named with its share, and the design mended to a 3 dB margin
     - not written yet (unbuilt:bench:psrr)

The loop's own third harmonic (R11)
-----------------------------------

The tone bench on the extracted asdm1 read HD3 of -60.3 dBc at tt, -57.0 at ss_hot and
-61.0 at ff_cold at pwm's crossing, on the views of commit 2c38fe3 (runs of the tone deck's
first form at 10:31 UTC on 2026-12-21, at tt's tone amplitude at every corner). The converter
alone gives -93.5 to -78.6 dBc. A study at tt with the noise source off then separated the
mechanisms on the same views. HD3 grew 2.2 dB for each dB of amplitude (-60.6, -67.5 and
-74.0 dBc at -6, -9.5 and -12 dBFS), so it is a cubic term. 44 and 88 fF added on the DAC's
common source node raised it to -57.1 and -55.2 dBc with the same phase. Loading the delay
stage lengthened Td by 5 and 11% and lowered fc by 4 and 8%, so Td fc and HD3 stayed within
3%. Sense sources on the steering switches of the extracted netlist gave the DAC's charge a
period as -0.45 + 15.08 v + 5.48 v^3 fC over the input v in units of full scale, which
predicts -60.0 dBc against the -60.6 measured. The source is therefore the DAC's own edges.
Its common source node follows the summing node that it feeds, and the charge that this node
and the hand-over of the current between the switches carry at each edge grows with the
summing nodes' difference at the edge, S Td (1 +- v). Multiplied by the edge rate fc (1 - v^2)
it becomes a term in v^3. The model and its event simulation are in
arrhythmic_sizer/theory.py (sharing_hd3) and tests/test_theory.py.

.. list-table::
   :header-rows: 1
   :widths: 8 40 14 14 14

   * - Attempt
     - Change
     - HD3 at tt (dBc)
     - at ss_hot
     - at ff_cold
   * - 1
     - the steering switches placed beside the DAC's source array, so that the node's wiring
       fell from 44.1 to 33.6 fF (commit a0a1968)
     - -62.8
     - -59.3
     - -64.0
   * - 2
     - a wide-swing PMOS cascode on each output of the source mirror and a matching one in its
       input branch, biased by a long PMOS diode on a unit of the bias current, so that the
       mirror's drains and their wiring sit on a node that does not move. The node's wiring
       fell to 12.6 fF (commit a29bd4c)
     - -68.9
     - -61.7
     - -71.3
   * - 3
     - the cascodes' gate hung a fixed share of vref below the mirror's gate, from a chain of
       half R_dac segments in the reference branch, in place of a diode on a unit of the bias
       current, which followed ibc (11.2 uA at ss_hot and 125 C) and left the output cascode
       80 mV over its saturation voltage. The mirror's units shortened to 2 um for the
       headroom, the switches narrowed to 2 um and the cascodes to 6 um a unit, so that less
       capacitance moves with the summing nodes (commit e7a60ea)
     - -72.8
     - -64.7
     - -76.0

Each attempt was read by the tone bench on its own extracted views, with the noise source of
the commit it started from. Attempt 2 left ss_hot at -61.7 dBc. There the extracted loop set
the cascodes' gate at 1.13 to 1.15 V where the sizing predicted 1.23 V, because bias_reference
gives the comparator 11.2 uA at ss_hot and 125 C against the 10 uA unit that the sizing took,
and attempt 3 takes the gate from the reference branch for that reason. At ss_hot a second
part of about -60 dBc, of the other sign, still partly cancels the node's own, and its source
is not found: runs without the noise source, with another seed, with VDDD at 1.8 V, with the
node's wiring removed or with the cascodes' gate lifted all stayed within 1 dB. With attempt 3
merged (commit ee514f6) the sign-off's tone bench read SFDR 74.1 dBc at tt and 61.8 to
73.2 dBc over the six mismatch samples (``signoff sim signoff/asdm1.toml tone --corner tt``,
on a loaded machine). The margin of 3 dB then held at the corners but not over mismatch,
where sample 4 read a second harmonic of -61.8 dBc, and R21 mends that second harmonic.

Fourth review
-------------

After asdm1 was assembled and its idle and tone rows met, the plan was amended for the cost of
a modulator run, the target's keys, the digital side and a shorter PSRR method, and read once
more against the statement of work. Each finding was checked and the plan was mended.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - One flip-flop at 200 MHz quantizes each pwm edge to 5 ns, which leaves about 23 dB of
       SNDR in the band after the CIC where the edge times hold about 65 dB.
     - the decimator cannot show the modulator's resolution
     - the SNDR rows stay at the edge times, and the decimator proves the interface, the RTL
       and the spur
     - not written yet (unbuilt:rtl:cic_sinc3)
   * - R15
     - A shorter PSRR method read through the box cascade carries the level before it, and a
       slow path passes more of the ripple than of a short step.
     - a wrong figure on a binding row
     - each level held 1 us and read from whole periods straight from the edges, and the step
       method used only where it agrees with the full period within 0.5 dB
     - not written yet (unbuilt:bench:psrr)
   * - R16
     - LVS compares W times m and ignores mult, so a merged group whose mult is wrong simulates
       the wrong mismatch unseen.
     - wrong mismatch figures
     - the merge reads its netlist back and fails unless every group keeps its fingers' total
       width, count and diffusion and mult equals m (1 in nf form), and a group's sigma is held
       against its fingers
     - ``arrhythmic_sizer.extraction.held_to_fingers`` on every build, with planted netlists
       (mult left out, mult on the wrong count, nf form with mult, a finger lost, one finger's
       areas for the group) in tests/test_extraction.py. ``make study-merge-mismatch`` gave the
       16 fingers of the converter's input pair, one side, a sigma of 0.508 uA over 200 samples,
       0.517 uA merged and 2.134 uA merged without mult (views of commit 0ba1068). The six
       SFDR samples drawn anew on the merged netlist read 61.9 to 76.3 dBc in the CI run at
       commit 0ba1068
   * - R17
     - The budgets assumed 25 s a simulated microsecond at ff_cold on the merged netlist, where
       its own runs give about 50.
     - the 2-core projection reads low
     - budgets at about 50 s a simulated microsecond, and the 2-core projection listed until the
       shorter PSRR method is confirmed
     - the tone bench took 104.3 s for 3.7 us at ff_cold in the CI run at commit 0ba1068, 28 s a
       simulated microsecond, and the projection stands as miss:cost:two_core_projection
   * - R18
     - The window key first moved the design point, and its refusal used a mismatch figure that
       the device data do not give.
     - moves met rows
     - the design point is the window's geometric centre, and the refusal's 3 sigma comes from
       a mismatch run of the forward path in the sizing
     - not written yet (unbuilt:tool:target_keys)

   * - R19
     - SFDR read 58.1 dBc with ff transistors at 125 C: the converter's tails sat near their knee.
     - blocks SFDR
     - tails near weak inversion, R2 trimmed at nine points
     - the sfdr row at -40, 27 and 125 C, and sfdr_crossing

   * - R20
     - When cold, the loop starts after the startup bench's record ends, and with ss transistors
       at -40 C and VDDA at 3.0 V not at all.
     - hides a start-up miss
     - not mended, VDDA is given as 3.3 V
     - the stretch row startup_frequency_temperature

   * - R21
     - SFDR over 20 mismatch samples at tt read 57.1 dBc (views of commit 60c1e92): both DAC
       switches conducted 0.4 ns each edge, and channel mismatch moved their charge.
     - blocks SFDR
     - a cross-coupled pair between the buffers' outputs
     - the row sfdr_mismatch_wide

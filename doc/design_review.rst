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
     - skew_ps of the idle bench, the tone and PSRR benches read at the pins, and the event
       simulation of a 40 ps skew reading -58.1 dBc: none is written yet
   * - D2
     - Full scale is I_dac times the converter's effective resistance. With I_dac from a
       constant-gm reference it spans 0.78 V at ff_cold to 1.38 V at ss_hot, so a fixed tone
       sits 2.2 dB off its level.
     - sign-off held at the wrong level
     - I_dac is made as a reference voltage over res_high_po matched to the degeneration, and
       the tool predicts the converter's effective resistance at every corner
     - the vi bench holds the measured transconductance to the prediction of its corner
       (row vi_gm, written); the tone_level row and the DC phase of the tone bench are not
       written yet
   * - D3
     - The locked corners pair high resistors with 125 C and low with -40 C. At -40 C with
       high resistors, or 125 C with low ones, the idle frequency lands 2% inside the window,
       where no corner looks.
     - hides a miss of the idle frequency
     - idle frequency and supply current are held at -40, 27 and 125 C at every corner
     - the locked rows idle_frequency and supply_current, whose idle bench is not written yet
   * - D4
     - The noise budget counted only the input pair. Every current source on the summing
       nodes is referred to the input through 40 uS, and flicker noise of small devices
       dominates at 100 kHz.
     - erodes the SNDR margin and makes the simulated SNDR optimistic
     - a budget of 130 nV/rtHz with the summing-node sources long and large, and the trrandom
       density set from a noise run of the whole front end
     - the noise estimate against a noise run of vi_converter and gmc_integrator, and the
       trrandom density check: not written yet. The converter's tail sinks sit on the source
       nodes and reach the summing nodes too, so the estimate must count them.
   * - D5
     - At default tolerances the rise and fall delays of a starved stage were off by 34 ps,
       which alone is -59 dBc of second harmonic.
     - sign-off passes or fails for numerical reasons
     - every bench runs with reltol=1e-4 ([spice] options of signoff/asdm1.toml)
     - the option is set for every bench. The vi bench read the same HD3, HD5 and
       transconductance, to 0.001 dB and 0.001 uS, at reltol=1e-5 and a 2 ns step
       (make study-vi-accuracy, outside CI, run on 2026-12-20 with the views of commit
       ca38c8f). The delay-stage check against a 1 ps step and the tone bench at
       reltol=1e-5 are not written yet.
   * - D6
     - At reltol=1e-4 the planned runs took 65 minutes on 2 cores with the build, over the
       hour, before the faults' rebuilds.
     - breaks CI
     - shorter records, 6 mismatch samples, a 20 ns noise step, capacitance-only extraction,
       budgets measured at ff_cold and the wall time printed
     - .ci/run prints the wall time of the tests and of the sign-off, and each bench's report
       gives its CPU time and time points at ff_cold (reports/vi_converter.md for the vi bench)
   * - D7
     - The thesis prints beta = M fc/(4 fm) = 4 for its worked case, while its own equation
       3.63 gives beta = M^2 fc/(4 fm) = 2.
     - wrong predictions
     - the tool uses M^2, and the printed figure stays a listed miss
     - the worked-case test and the sideband weights of the event simulation: not written yet
   * - D8
     - The oscillation check K Td >= pi/2 took K as a gain without unit, so it passed or failed
       every design.
     - the oscillation check is meaningless
     - K = g_c/C_int in rad/s, so asdm1 needs g_c of at least 0.63 mA/V
     - unit cases just below and above 0.63 mA/V: not written yet
   * - D9
     - The idle bench needed 40 edges in its record, so a slow or stopped loop gave an error
       and a planted fault that stops the loop counted as no catch.
     - breaks fault catching
     - fc from the whole periods found, and fc_mhz = nan with its reason under three edges
     - the behavioural loop at four times the delay and the fault's catch: not written yet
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
     - every bench at every corner; level_down and its benches are not written yet

Second review
-------------

A second reading of the plan against the specification gave the case below. It was checked
against the plan only, because the part it concerns is not built yet.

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
     - not written yet: the rule stands in the pending rows of level_down and the tone bench

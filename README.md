# arrhythmic_sizer

arrhythmic_sizer sizes clock-free (asynchronous) sigma-delta modulators on SKY130. From a YAML
target it characterises the kit's devices with ngspice at every corner, sizes the cells of the
modulator, and writes their SPICE netlists, ngspice testbenches and Magic Tcl layouts. Its first
product is asdm1, a first-order current-mode modulator on a 3.3 V analog rail beside a 1.8 V
decimator. Design notes are in doc/, with the review table in doc/design_review.rst.

The five cells of asdm1 are built, each through layout and sign-off on its own: the
input V-I converter (vi_converter), the gm-C integrator (gmc_integrator), the quantizer with
its delay stage and DAC (current_comparator), the bias reference with the DAC's reference
voltage (bias_reference) and the level-down stage to the decimator (level_down). The top cell
asdm1 places them in two rows and routes them in channels (`assembly`), and its idle and
startup benches hold the idle frequency, its prediction and the supply current on the
extracted netlist, and its tone bench the tone's level, SNDR and SFDR. The loop analysis (`theory`) and the measurement of figures from PWM edge
times (`measure`) that the benches and predictions rest on are described in
doc/loop_and_measurement.md, and the top cell in doc/asdm1.md. The benches and views not
built yet are listed in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make` | sizes asdm1 (`arrhythmic-sizer size targets/asdm1.yaml`), builds every netlist, bench and layout from source into build/ and extracts each built layout into build/merged/ |
| `make check` | the tests: the comparator's guard ring check, pytest, then `signoff run signoff/asdm1.toml` |

`make copy` refreshes the committed copies in netlist/, layout/ and bench/ after a change of
the generator, and `arrhythmic-sizer report` writes the reports in reports/ from the last
sizing and sign-off run (with `--ci-log`, what .ci/run printed in that run, for its times). `python3 -m arrhythmic_sizer.assembly` rewrites asdm1's netlist
and layout script from the cells' outlines that the last sizing left in build/sizing/outlines,
without sizing again.

`make pictures` draws the GDS of each cell and of asdm1 into build/pictures/CELL.png with the
kit's KLayout layer properties (sky130A.lyp under $PDK_ROOT).

## Extraction

The sign-off simulates the project's own extraction of each cell and of asdm1, which it accepts
through `extracted` in signoff/asdm1.toml once it matches the schematic and holds at least half
of Magic's capacitance. `make extracted` (part of `make`) runs extract/flat.tcl in batch Magic
on each built GDS, with the same settings as the sign-off's own extraction (the flattened
layout, coupling and ground capacitance with no threshold, no resistance), and
`python3 -m arrhythmic_sizer.extraction CELL` merges what Magic wrote into build/merged/CELL.spice:

- Magic writes every finger of a transistor as a device of its own. Fingers on the same four
  nets (drain and source in either order) with the same model, w and l become one instance with
  `m` = N and `mult` = N. ngspice's `m` multiplies the device exactly. The kit's models read
  `mult` only to scale the group's one mismatch draw as 1/sqrt(l w mult), as the sum of N
  independent fingers. The nf form (w the whole width, nf = N) is not used, because the kit's
  models evaluate w-dependent terms (the systematic shift of vth, nrd and nrs) from the
  instance's w, so that form is another device. In ngspice at tt four fingers of 5/1 um carry
  the same current one by one and in the `m` form, and 0.2% more in the nf form
  (tests/test_extraction.py).
- The diffusion areas and perimeters of a group are the sum of its fingers', written as their
  mean, which `m` multiplies back. Magic gives a shared diffusion node's whole area to one of its
  devices, so one finger's values stand for none of the others.
- A dummy with all four terminals on one net that stays in the netlist is dropped. Its junctions
  and gate are shorted, so it carries no current and loads no other net.
- The capacitors between each pair of nets are summed into one, and empty ones go.

The merge reads its own output back and fails unless every group of nets and length keeps its
fingers' total width (m w), count and diffusion, and `mult` equals `m` (1 in nf form). Inner
nets that a testbench reaches (vbp and vbn of bias_reference) carry plain labels in the layout,
so that Magic names them as the schematic does. `make study-merged` runs the idle and tone
benches at tt on Magic's extraction finger by finger and on the merged one, at reltol=1e-5 and
with the tone bench at a 20 ps maximum step, and holds the idle frequency within 0.2%, the VDDA
current within 0.5%, skew_ps within 1 ps and the tone's SNDR and SFDR within 0.5 dB. At the
bench's own settings one circuit written in another order reads SFDR up to about 1 dB
differently (miss:tone:accuracy), so the comparison is made where it does not. The target then
runs both netlists in one ngspice run, so that they share every time step, and holds the
intervals between pwm's edges within 1 ps. `make study-merge-mismatch` draws 200 fixed-seed samples of the
converter's input pair, one side, as 16 fingers, as one merged instance and as one without
`mult`, and holds the merged sigma within 15% of the fingers'.

## Wiring

The sizing adds to every net the wiring capacitance of the last extraction of asdm1, read from
wiring/asdm1.txt. `make wiring` extracts the layout as built with `signoff extract` on a copy
of the configuration without `extracted` (build/study/signoff/fingers.toml), which gives
Magic's extraction with the schematic's net names, and rewrites
the table with `arrhythmic-sizer wiring`, whose first line names the extraction. A change of
floorplan is followed by `make wiring` and `make` again, until the sizing stops moving.

The tone bench adds the front end's noise at the input as a Gaussian `trrandom` source that
holds each value for 20 ns, with sigma = en / sqrt(2 x 20 ns). en^2 is the band average of a
`.noise` run of the assembled front end at the corner, which the sizing holds within 10% of its
own estimate. ngspice's `trnoise` source was tried first and gives a different draw on every run
even with a fixed seed, which breaks a repeatable sign-off, so `trrandom` stands in for it. Its
draw follows the run's `.option seed`, which the sign-off sets. The bench takes the source's own
draw out of the band's bins and counts the source at its expected power instead.

Seven more studies run outside CI: `make study-loop` joins the three cells' schematics as in asdm1
and prints the idle frequency against the prediction at every corner, `make
study-comparator-accuracy` and `make study-level-accuracy` rerun the comparator and level
benches at a 1 ps step, `make study-tone-accuracy` reruns the tone bench at tt at
`reltol=1e-5` and a 20 ps maximum step, `make study-tone-long` runs the tone bench's long form
at tt (a DC phase for the full scale, then eight tone periods), `make spectrum` draws the
in-band spectrum of the last sign-off's tone run at tt into build/reports/tone_tt.png (it needs
ImageMagick), and `make monte-carlo` runs the idle bench over 200 mismatch samples at tt and
writes reports/idle_monte_carlo.md beside the sign-off's 40.

## Caches

The device tables are kept in build/devices, one file a corner, and are characterised again
only when the grid, the model lines or the contents of the model files change. Every ngspice run
of the sizing is kept in build/cache/spice, one folder a run, under a key made from the deck's
text, the run's name, the ngspice program and its version, the .spiceinit and the path, size and
modification time of the kit's model library and of each file that the deck includes. A run
whose key is kept is not started again. Its log and the files it wrote are copied back into its
run folder instead, so a change to a view generator reruns no simulation. Failed runs are not
kept, and an entry that does not match its manifest is run again and replaced. The files that
the included model files include in turn are not in the key, so `make clean` is needed after a
change inside the kit.

## Tools

The project needs these on the machine, with the PDK in $PDK_ROOT (sky130A):

- ngspice, for the device tables, the sizing's trim sweeps and the testbenches;
- Magic, which runs the generated layout scripts with the kit's device generators;
- KLayout's Python module, for the guard ring check (`$PYTHON_EXE`, or python3 where it has
  the module);
- `signoff`, the sign-off command. It runs the DRC (Magic and KLayout), LVS (netgen) and
  extraction, simulates the benches on the extracted netlists at every corner and holds each
  figure to the specification. Its last line decides. Only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the list of open items,
  signoff/pending.

The Python package needs NumPy, SciPy and PyYAML, and its tests pytest. `pip install .` installs the
command `arrhythmic-sizer`. `.ci/run` installs what is missing, runs `make all` and then `make check`,
and prints the wall time of the build, of the tests and of the sign-off, and the sign-off's CPU time
(the shell's `times` after `signoff run`, which counts every process that it started and waited for).

## Files

| Folder | Contents |
|---|---|
| arrhythmic_sizer/ | the package: target, device tables, cells, layout, extraction, benches, reports |
| targets/ | YAML targets |
| netlist/, layout/, bench/ | committed copies of the generated views, held equal to build/views by the sign-off |
| extract/ | the Magic script of the project's own extraction |
| wiring/ | the wiring table of the last extraction of asdm1 |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest, with inputs written here in tests/cases |
| doc/, reports/ | design notes, the review table and the cells' reports |

# THD measurement

The generator bench samples OUTP−OUTN once a clock at the end of the output's valid phase, over whole tone periods, and the measure package turns those samples into the figures of the generator rows. The tone is exactly fclk/18, so a window of whole periods needs no window function and a DFT at the tone's own bins has no leakage. With P periods in N samples, harmonic h sits at bin h·P, and its peak amplitude is 2|X(h·P)|/N. THD is the power sum of harmonics 2 to 8 relative to the fundamental. The clock images at 17 and 19 times the tone fold onto the fundamental at 18 samples a period, so they stay out of the sum.

## Periodic part of a short window

The bench starts from a preset state and takes its window a few clocks later, before the biquad has settled. What is left of the start is the biquad's own free response, one damped pole pair, r^n·(u·cos θn + v·sin θn). A plain DFT of such a window reads that decaying tone in every harmonic bin (about −54 dBc at typ five clocks in, against −84.6 dBc settled). So measure.fit fits DC, harmonics 1 to 8 and the pole pair to the window by least squares, and the figures come from the harmonic terms alone, which are the steady state that THD is defined on. The plain DFT is printed beside them.

The fit first holds the pole at the design's, the eigenvalues of one clock of the charge equations with the netlist's capacitors (tools/biquad_design.py, radius 0.965704 and angle 0.347124 rad). From the residual it computes the noise floor that the residual implies in harmonics 2 to 8, using the covariance of the fit. If the start mode stands at least 20 dB above that floor, the pole is fitted too (Levenberg-Marquardt on radius and angle, with the linear terms solved at every step), because settling, gain and mismatch move the real pole by up to a few percent. A weak mode keeps the design pole, since a free pole with nothing to fit wanders (radius 0.78 to 1.42 was seen on settled windows) while the harmonics stay right.

Each harmonic also has a floor of its own, the power that the residual's noise would put in that harmonic's pair of terms. The seven floors sum to the floor above, so each is about 8.5 dB lower than it. A fitted term below its own floor cannot be told from the residual, so the harmonic is reported at its floor, and the command prints a note naming it and giving the fitted term. The reported figure is then an upper bound and not a reading. THD is the power sum of the harmonics as reported, floors included, so it is never lower than the fitted terms' sum. A floor that sets a harmonic never refuses a run, because a refused run would lose every other figure of that run as well.

For example, a window with H3 at −86 dBc and H5 at −95 dBc, the usual start mode and a second, real mode of radius 0.9 a clock at −80 dBc (which the fit has no term for) gives floors of −106.5 to −106.9 dBc. The fitted H4 reads −107.3 and H8 −110.6 dBc, both reported at their floors, and the mode's leakage puts H2 at −106.1 dBc, just above its floor. A harmonic that reads within a few dB of its floor, like this H2, is not established by a 36-sample window.

The fit refuses a window and exits with status 1 when:

| Case | Why |
| --- | --- |
| fewer than two periods, or not whole periods | one period (18 samples) is too few for 19 terms |
| a noise floor within 10 dB of the THD of the fitted terms | the figure would be the residual's, not the circuit's |
| a strong mode whose fitted damping (1 − r) is more than 15 percent, or angle more than 3 percent, from the design's | the fit has found something that is not the biquad's pole |

The residual is compared with a noise floor and never with the smallest harmonic, since five of the seven harmonics are ideally zero. On the ten CI runs of the 100-clock bench the fitted damping lay within 7.3 percent of the design's and the angle within 1.0 percent, so tighter bounds would refuse real runs. The same function, measure.fit.fit_window, reads the model's samples, so both are read alike.

## Command

signoff runs the command from the project root after each generator run:

    post = "python3 -m measure.generator"

It reads $SIGNOFF_DIR/samples.txt, or the file given as its argument. `--count N` sets the number of samples expected (36 by default, two periods), `--period N` the samples a period (18 by default) and `--netlist` the biquad netlist that gives the design pole (spice/biquad_core.sp). It prints exactly these lines, in this order:

| Figure | Unit | Meaning |
| --- | --- | --- |
| thd_dbc | dBc | power sum of the reported harmonics 2 to 8 |
| fund_vpp | Vpp | twice the peak of the fitted fundamental |
| h2_dbc to h8_dbc | dBc | each fitted harmonic relative to the fitted fundamental, or its own floor where that is higher |
| plain_thd_dbc, plain_fund_vpp | dBc, Vpp | the same from a plain DFT of the window |
| pole_radius, pole_angle_rad | | the pole used, fitted or the design's |
| pole_fitted | | 1 when the pole was fitted, 0 when held at the design's |
| mode_dbc | dBc | the start mode's amplitude at the first sample |
| floor_dbc | dBc | noise floor implied by the residual in harmonics 2 to 8 together |
| h2_floor_dbc to h8_floor_dbc | dBc | each harmonic's own floor |

After the figures comes a line for each harmonic that its floor sets, for example `note: h4_dbc is set by its floor (the fitted term reads -107.3 dBc)`. A note holds no " = ", so neither signoff nor tools/run_summary.py reads it as a figure. The model bench (measure/model.py) prints the same floors and notes for its own window.

With `--plain` the command prints the plain DFT's figures alone, named plain_*, and for a window of two periods or more also plain_spur_dbc, the largest bin between the harmonics in dBc (measure.spectrum.spur_dbc). A subharmonic spur shows there, which the fit of a short window can take into its start mode, so records late72 reads a late window of four periods this way.

The sample file has one value in volts a line. Lines that start with `#` and blank lines are skipped. A missing or unreadable file, a line that is not a number, a value that is not finite, a count other than the expected one, a count that is not a whole number of periods, a fundamental of zero, a netlist that gives no design pole and each refusal of the fit stop the command with a message on stderr and exit status 1. No figure is printed unless every figure could be computed.

## Library

measure.spectrum.analyse(samples, period=18) returns the fundamental's peak, fund_vpp, the harmonics in dBc and THD, and raises MeasurementError (a ValueError) on the inputs listed above. It also returns the phase of the fundamental at the first sample and the phase of each harmonic relative to the fundamental (phase_h − h·phase_1). Magnitudes cannot tell swapped outputs or a window that starts one clock late from a correct run, but the fundamental's phase moves by 180° or 20° when that happens. measure.samples.read_samples(path) reads a sample file.

## Tests

tests/test_measure.py and tests/test_fit.py run with `python3 -m pytest tests` and need only numpy and pytest. Its sample files in tests/cases are written by tests/cases/make_cases.py.

| Test | What it shows |
| --- | --- |
| third harmonic read back | a 0.5 Vpp tone with H3 at −52 dBc reads fund_vpp 0.5 V and H3 and THD within 0.1 dB |
| amplitude doubled | fund_vpp doubles and the harmonic ratios stay |
| swapped outputs | the fundamental moves by 180° with the same magnitudes |
| inverted harmonic | THD stays and the harmonic's relative phase moves by 180° |
| window one clock late | the fundamental moves by 20° and THD and the relative phases stay |
| one sample from the previous clock | every harmonic reads 2·error/N of the peak, so every sample of the window counts with equal weight |
| rejected samples | 35 or 17 samples, NaN, infinity, zeros, DC alone and a second harmonic alone are refused |
| command | prints the figures in order with the notes after them, reads $SIGNOFF_DIR/samples.txt, and fails with no figure on a missing, empty, comment-only, garbled or short file |

Each of these altered measurements fails at least one test: real part instead of magnitude, a Hann window, the first period alone, fund_vpp as the peak, a reversed DFT sign, harmonics summed in amplitude, a missing whole-period check and a phase measured from cosine.

tests/test_fit.py holds the fit to windows with known answers:

| Test | What it shows |
| --- | --- |
| harmonics through a start mode | H2 to H8 at chosen levels (−80 to −100 dBc) under a 2 percent start mode at the design pole, at a damping 8 percent off and at an angle 1.5 percent off, read back within 0.1 dB with their phases, the fitted pole and the mode's level |
| no start mode | the design pole is held and THD is exact |
| a harmonic at zero | THD is the sum of the others |
| four periods | a longer window reads the same |
| swapped outputs | every phase moves as the harmonic's order says |
| charge equations from a preset two percent low | the ideal biquad of spice/biquad.sp, five and ten clocks after the first step, reads the settled −86.15 dBc where a plain DFT reads about −60 dBc |
| refused windows | a pole 30 percent off in damping or 6 percent off in angle, noise whose floor comes within 10 dB of the THD, 35 and 18 samples, and a design pole that does not decay |
| weak mode | a tiny mode with a pole of its own far away keeps the design pole and the right THD |
| a fast mode beside the tone | the example above: each floor within 0.3 dB of its value, the floors summing to floor_dbc, H4, H6, H7 and H8 reported at their floors and no others, H2 at −106.1 dBc, H3 and H5 read back, and THD the sum of what is reported |
| each floor against noise | white noise of −95 dBc a sample over 300 seeded windows: each floor within 1 dB of 4σ²/N and of the mean power that the absent harmonics read |

Each of these altered fits fails at least one test: a harmonic doubled, the sign of one phase term swapped, the pole's angle moved by 1 percent in the basis, the first sample dropped, a pole that is never fitted, a missing noise-floor check, a floor twice its value, a harmonic lowered to its floor instead of raised, and THD summed in amplitude.

## Antenna bench

signoff's drawn checks leave out the antenna rules, so each drawn leaf has a command bench of its own that runs the kit's antenna deck (rule_decks/antenna.drc under libs.tech/klayout/tech/drc) on its layout:

    command = "python3 -m measure.antenna biquad_core"

measure/antenna.py runs the kit's run_drc.py with `--antenna_only --density_thr=1 --topcell=CELL` on build/layout/CELL.gds, so the deck runs on one thread on the named cell. It works in its run folder ($SIGNOFF_DIR under signoff, build/antenna/CELL by hand, or `--folder`), whose drc/ it empties first so that no earlier report can stand in. A leaf takes about 4 s. The command prints:

| Figure | Meaning |
| --- | --- |
| antenna_violations | items in the deck's report, each a rule broken on one shape |
| antenna_shapes | shapes flagged by any rule (for Ant.b, the gate polygon) |

A line for each item follows, with the rule, the cell, the centre of the shape in µm and the shape, for example `Ant.b_Metal3 in biquad_core at (313.800, 82.130) um, polygon (...)`. These lines hold no " = ", so they are not figures. Note that Ant.b and Ant.e are cumulative. A gate whose metal ratio passes 200 at Metal3 is flagged again at Metal4, Metal5, TopMetal1 and TopMetal2, so one gate gives five items.

An empty report is a pass only when the run shows that the deck ran to its end. The last rule of antenna.drc is Ant.i, and the deck's log prints `Executing rule Ant.i` as it starts it. run_drc.py prints `Completed running Antenna checks.` only after KLayout has exited without an error, and KLayout writes the report when the deck ends. run_drc.py exits with 1 on violations and on errors alike, so its status must agree with the report. The command prints no figure and exits with status 1 when:

| Case | Message names |
| --- | --- |
| build/layout/CELL.gds is missing, klayout is not on the PATH, or run_drc.py is not under $PDK_ROOT | the missing file or tool |
| the deck's log does not say that it used one thread | the log |
| the deck's log has no `Executing rule Ant.i` | the last line it reached |
| run_drc.py's output has no `Completed running Antenna checks.` | run_drc.log in the run folder |
| the report is missing, is not well-formed XML, is of another top cell, lists no category Ant.i or has no items section | the report |
| an item names a rule that the report does not list, names no cell, has a multiplicity that is not a whole number of at least 1, or holds no shape that can be read | the item's number and rule |
| run_drc.py's exit status disagrees with the report (0 with items, 1 with none, or any other status) | the status and the count |
| under signoff, $SIGNOFF_NETLIST holds no `.subckt CELL` | the netlist |

signoff hands a command bench of an analog configuration the netlist of its `cell` and accepts the figures only from a command that reads it. The antenna bench reads it to check that the leaf named on its command line is the bench's cell.

signoff/weight_array.toml and signoff/biquad_core.toml each hold the bench with `no_corners`, because the deck checks the drawn geometry, which no corner changes, and KLayout would otherwise run four times and again for each fault. The row antenna holds antenna_violations to 0 at typ. On the layouts of commit 38a5d46, `signoff sim signoff/weight_array.toml antenna` gave 0 items and `signoff sim signoff/biquad_core.toml antenna` gave 100 items on 20 gate polygons, all Ant.b from Metal3 up. The 20 gates lie in the core's north row (x from 275.5 to 348.5 µm, y from 78.4 to 82.3 µm), and their cumulative ratios through TopMetal2 are 244 to 1,043 against 200.

tests/test_antenna.py holds the bench to reports and logs in tests/cases, and runs the real deck once:

| Test | What it shows |
| --- | --- |
| two items | a report of two Ant.b_Metal3 items gives 2 violations on 2 shapes, with each item's rule, centre and polygon |
| empty report | a complete log and a report with no items give 0 |
| one shape under two rules | counts as 2 violations on 1 shape |
| garbled or missing report | a report cut off in its second item and a report that is not there both fail |
| unreadable items | an unknown rule, no shape, a shape with an odd number of coordinates, no cell, a multiplicity of x, another top cell, no category Ant.i, no items section and another root element each fail |
| cut-off log | a deck log that stops after Ant.f_TopVia2 fails and names its last line |
| KLayout failed | run_drc.py's output without its completion line fails |
| threads | a deck log on 8 threads fails |
| netlist | a netlist without the cell's .subckt fails |
| the kit's deck | two NMOS gates of 0.13 × 1 µm drawn in the test, one wired to 100 µm² of Metal1 and one to 1 µm², give 7 items (Ant.b from Metal1 to TopMetal2) on the first gate alone, in about 2 s, and fail if KLayout or its Python module is missing |
| command | with no layout, the command fails with no figure |

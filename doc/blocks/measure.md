# THD measurement

The generator bench samples OUTP−OUTN once a clock at the end of the output's valid phase, over whole tone periods, and the measure package turns those samples into the figures of the generator rows. Because the tone is exactly fclk/18 and the window holds whole periods, a DFT evaluated at the tone's own bins needs no window and has no leakage. With P periods in N samples, harmonic h sits at bin h·P, and its peak amplitude is 2|X(h·P)|/N. THD is the power sum of harmonics 2 to 8 relative to the fundamental. The clock images at 17 and 19 times the tone fold onto the fundamental at 18 samples a period, so they stay out of the sum.

## Command

signoff runs the command from the project root after each generator run:

    post = "python3 -m measure.generator"

It reads $SIGNOFF_DIR/samples.txt, or the file given as its argument. `--count N` sets the number of samples expected (36 by default, two periods) and `--period N` the samples a period (18 by default). It prints exactly these lines, in this order:

| Figure | Unit | Meaning |
| --- | --- | --- |
| thd_dbc | dBc | power sum of harmonics 2 to 8 |
| fund_vpp | Vpp | twice the peak of the fundamental |
| h2_dbc to h8_dbc | dBc | each harmonic relative to the fundamental |

The sample file has one value in volts a line. Lines that start with `#` and blank lines are skipped. A missing or unreadable file, a line that is not a number, a value that is not finite, a count other than the expected one, a count that is not a whole number of periods and a fundamental of zero each stop the command with a message on stderr and exit status 1. No figure is printed unless every figure could be computed.

## Library

measure.spectrum.analyse(samples, period=18) returns the fundamental's peak, fund_vpp, the harmonics in dBc and THD, and raises MeasurementError (a ValueError) on the inputs listed above. It also returns the phase of the fundamental at the first sample and the phase of each harmonic relative to the fundamental (phase_h − h·phase_1). Magnitudes cannot tell swapped outputs or a window that starts one clock late from a correct run, but the fundamental's phase moves by 180° or 20° when that happens. measure.samples.read_samples(path) reads a sample file.

## Tests

tests/test_measure.py runs with `python3 -m pytest tests/test_measure.py` and needs only numpy and pytest. Its sample files in tests/cases are written by tests/cases/make_cases.py.

| Test | What it shows |
| --- | --- |
| third harmonic read back | a 0.5 Vpp tone with H3 at −52 dBc reads fund_vpp 0.5 V and H3 and THD within 0.1 dB |
| amplitude doubled | fund_vpp doubles and the harmonic ratios stay |
| swapped outputs | the fundamental moves by 180° with the same magnitudes |
| inverted harmonic | THD stays and the harmonic's relative phase moves by 180° |
| window one clock late | the fundamental moves by 20° and THD and the relative phases stay |
| one sample from the previous clock | every harmonic reads 2·error/N of the peak, so every sample of the window counts with equal weight |
| rejected samples | 35 or 17 samples, NaN, infinity, zeros, DC alone and a second harmonic alone are refused |
| command | prints the nine figures in order, reads $SIGNOFF_DIR/samples.txt, and fails with no figure on a missing, empty, comment-only, garbled or short file |

Each of these altered measurements fails at least one test: real part instead of magnitude, a Hann window, the first period alone, fund_vpp as the peak, a reversed DFT sign, harmonics summed in amplitude, a missing whole-period check and a phase measured from cosine.

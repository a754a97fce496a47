# Measurement scripts

The benches write their vectors with ngspice `wrdata`, with `wr_singlescale` and `wr_vecnames` set, and a post step runs one of these scripts from the project root. Each script prints its figures as `name = number` lines on stdout. Every other line it prints is free text without an equals sign. A missing file or column, a row that is not numeric, too few points, or a measurement that cannot be made ends the script with a message on stderr and a non-zero status, and no figure is printed.

`wrdata.py` reads the files for all of them. The first line holds the column names with the scale (`time` or `frequency`) first, and a complex vector fills two columns (real, imaginary) under its name repeated.

## Scripts

| Script | Call | Figures |
|---|---|---|
| tones.py | `tones.py FILE --input COL --output COL --strobe COL --tones F1,F2,... [--hold T] [--skip N] [--count M]` | passband_db, f3db_mhz |
| settle.py | `settle.py FILE --signal COL --phase COL [--after T1,T2,...] [--guard T] [--tol V] [--step V] [--step-error F]` | settle_ns |
| powerup.py | `powerup.py FILE --held COL --strobe COL --supply COL --ramp T [--level F] [--tol V] [--last N]` | start_us |
| loopgain.py | `loopgain.py FILE [FILE ...]` | pm_deg, fc_mhz, gm_db |
| noise.py | `noise.py [--psd FILE@GAIN ...] [--ktc CAP@GAIN ...] [--unit FILE] [--temp CELSIUS]` | noise_uv |
| margins.py | a command bench: `python3 analysis/margins.py` with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set | margin_mv |
| thd.py | `thd.py FILE --columns COL,... --strobe COL --count N --cycles K [--hold T] [--skip N]` | thd_COLUMN_db |
| model/model.py | a command bench: `python3 model/model.py` with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_FCLK and SIGNOFF_VSG set | thd_db, f3db_mhz, transistor_f3db_mhz, f3db_error_pct and the model's parameters |

Frequencies are in Hz, times in s, voltages in V and capacitances in F.

### Tone gains

The output is sampled `--hold` seconds (0 by default) after the strobe falls through the middle of its swing (the falling edge of trk), at an instant interpolated linearly in time. The filter bench reads the ADC's held sample at the edge itself, where the bottom-plate switch fixes the charge that the ADC converts. The first N samples are dropped (20 by default) and the next M are kept (200 by default). The input and output are read at those instants, and a sum of sines at the listed tones plus a constant is fitted to each by least squares. A tone's gain is the output amplitude over the input amplitude in dB. passband_db is the gain of the lowest tone. f3db_mhz is interpolated linearly in dB against frequency between the two adjacent tones that bracket a gain 3 dB below the lowest tone's, and the script fails if no pair does.

### Settling

The window opens at the first rising crossing of the phase column through its mid-swing at or after `--after` (0 by default) and closes `--guard` seconds (0 by default) before the next falling crossing. The final value is the signal at the close. A guard keeps the kick of the opening switches, which starts before the phase reaches its middle, out of the final value. settle_ns runs from the opening to the instant the signal last enters the band of the final value plus or minus `--tol` (0.5 mV by default). A signal that stays within the band over the whole window is not a step, and the script fails on it. With a list of `--after` instants, each step is measured in its own window, each is printed, and settle_ns is the worst. With `--step`, every step must be that size within `--step-error` (2 % by default), or the script fails.

### Start-up

Each sample is read where the strobe rises through `--level` (0.95) times the supply column, so the supply ramp does not trigger a sample. The final value is the mean of the last `--last` samples (5), which must spread over less than a tenth of the band or the run is too short. start_us runs from the end of the ramp to the first sample after which every sample stays within `--tol` (5 mV) of the final value, and is zero if that happens before the ramp ends. A run with no sample outside the band has no start-up, and the script fails on it.

### Saturation margins

The script finds every MOSFET of the ota subcircuit in SIGNOFF_NETLIST, schematic or extraction, and runs the ota_ac bench's circuit to its operating point at 0.70, 0.30 and 1.10 V out. Each device's margin is |vds| - |vdsat|. Devices that carry under 1 uA (dummies and the triode filter resistor) are left out. It prints the least margin and its device at each level, then the least of all as margin_mv.

### Loop gain

Each file holds `frequency` and the complex return ratio `t`, which is positive and real at low frequency for negative feedback. The phase is unwrapped from the first point. At every 0 dB crossing of |t|, falling or rising and interpolated in log frequency, the phase margin is 180 degrees plus the phase. At every crossing of the phase through -180 degrees plus a multiple of 360, the gain margin is -20 log10 |t|. The script prints one line per file, named by its stem, then the least phase margin over every crossing of every file as pm_deg with its frequency as fc_mhz, and the least gain margin as gm_db. When no file has a phase crossing, a sentence says so in place of gm_db. A file without a 0 dB crossing is an error.

### Noise

Each density file holds `frequency` and one real column, the onoise spectrum in V/sqrt(Hz). Its square is integrated over the file's own grid by the trapezoid rule and multiplied by GAIN squared. Each `--ktc` term adds kT/C times GAIN squared, at the temperature given by `--temp` or else by the SIGNOFF_TEMP environment variable. noise_uv is the root of the sum in microvolts. It is an estimate from .noise and kT/C, not a periodic noise analysis, and the script prints a line saying so. A GAIN may be a name from `model/design.py`'s noise gains (ota2_p1, ota1_p2, ota1_p1), and a CAP a capacitor's name (C1 to C4), counted in its units times the unit capacitance that `--unit` reads from a file (or takes as a number).

### Distortion

`thd.py` reads each column at the same instants as the tone fit and takes the FFT of a record that holds exactly `--cycles` periods of its tone, with no window. THD is the root sum of the 2nd to 10th harmonics over the fundamental, each harmonic's bin folded about half the sample rate. The script fails when two harmonics or a harmonic and DC share a bin, when the record holds no tone at that bin, or when a sample is not a number. The model bench uses the same function on the model's record of 500 samples, 10 periods of 200 kHz.

## Tests

The tests run with `python3 -m pytest -q tests` (`make pytest`, which first builds the model). The model's tests run the Verilator build: with ideal parameters it must follow the designed H(z), with a constant finite gain it must match the charge equations computed in Python, and a slewing or settling step must end where the equations put it. Each script is checked on signals with a known answer. The tone test uses the biquad H(z) = a c z^-1/2 / ((1 + e) + (b c - 2 - e) z^-1 + z^-2) with a = b = 0.40678, c = 1.46333 and e = 1.42860, whose gain falls 3 dB at 1.000 MHz at a 10 MHz clock. Its output is held on cload only around the falling edge of trk and reset to vsg in p2, so sampling on the rising edge fails. `tests/cases/rc_ac.txt` is the output of `tests/cases/rc.sp` from ngspice-45 and checks the reader on a real complex file.

# VOUT error and noise model

The model composes the ladder's nodal model with the buffer and gives VOUT for all 1024 codes. Every term is one function, and every parameter comes from a block simulation that the linearity bench makes at the same corner and mismatch sample.

## Terms

| Term | Function | Source of its parameters |
|---|---|---|
| Leg mismatch | model.ladder.leg_error | Kirchhoff solve of the ladder's operating points |
| Code-dependent switch resistance | model.ladder.switch_resistance, switch_imbalance | The same solve, one value per switch |
| VREF drop | model.ladder.vref_drop | VREF and its source resistance fitted to the pin's current |
| Rung metal and wiring over temperature | model.metal.ladder_at, wiring_at | res_generic_m1 simulated at -40 C and 85 C |
| Finite open-loop gain at a gain of 2 | model.buffer.closed_loop_gain | Buffer operating points at the taps of codes 86 and 938 |
| Offset at trim code 64 | model.buffer.transfer, input_offset | The same operating points |
| Trim step | model.buffer.trim_shift | Trim codes 0 and 127 at the tap of code 512 |
| Output noise | model.noise.integrate | .noise of the buffer and trim DAC |

VOUT is 1 / (beta + 1/A) times the open-circuit ladder tap, plus the output offset at trim code 64, plus (trim code - 64) times the trim step. The offset includes the drop of the trim currents across the ladder's resistance at TAP. model.dac.vout evaluates it, and dnl_vout and inl_vout take DNL against the average step and INL against the line through codes 86 and 938, as for the tap.

## Bench

The linearity bench first solves the ladder as before and prints dnl_lsb and inl_lsb on the tap. It then writes blocks.sp, which holds the bias block, the buffer and the trim DAC driven from a source behind two paths of res_high_po stretched to the solved Thevenin resistance at TAP (about 10 kOhm), into 10 pF and 5 kOhm. The deck runs five operating points, one .noise analysis from 1 Hz to 100 MHz at the tap of code 512, and a rung metal resistor at both ends of the temperature range. A lone res_high_po segment is run through .noise as well, and the bench fails unless its density is within 10 % of 4kTR. KLU breaks .noise, so the deck uses the sparse solver.

| Figure | Meaning |
|---|---|
| buffer_open_loop_gain_db, buffer_feedback | A and beta of the buffer |
| buffer_gain_error_lsb | Closed-loop gain against 2, in LSB at full scale |
| buffer_offset_mv | Output offset at trim code 64, referred to the buffer input |
| buffer_fit_error_lsb | Model against the simulated VOUT at the middle level |
| trim_step_lsb | Output shift per trim code |
| vout_error_128_lsb | Untrimmed VOUT error at code 128 |
| rung_metal_tc1_per_k | Metal coefficient, referred to 27 C |
| carry_512_metal_tc_lsb | Major-carry shift that the metal's coefficient causes against 27 C |
| noise_uv_rms, noise_lsb_rms | Output noise estimate over 1 Hz to 100 MHz |
| noise_source_kohm, poly_noise_ratio | Source resistance of the noise run, and the poly check |
| dnl_vout_lsb, inl_vout_lsb | Largest DNL and INL magnitude on VOUT |

All parameters go to model_parameters.json in the run folder, next to ladder_parameters.json, and model.dac.load reads them back. Pass `--probes FILE --blocks FOLDER` to solve recorded runs again without simulating.

## Figures at tt

These come from `signoff sim signoff/dac10.toml linearity --corner tt --samples 0`, on the model with parameters from the extracted ladder array and the schematic buffer and trim DAC, mismatch off.

| Figure | Value |
|---|---|
| buffer_open_loop_gain_db | 84.91 dB |
| buffer_gain_error_lsb | -0.106 LSB |
| buffer_offset_mv | -0.101 mV |
| trim_step_lsb | 0.3026 LSB |
| rung_metal_tc1_per_k | 3.172e-3 |
| noise_lsb_rms (estimate) | 0.226 LSB rms, 264.7 uV rms |
| dnl_vout_lsb, inl_vout_lsb | 0.0325 LSB, 0.0606 LSB |

The noise figure is an estimate from .noise at one operating point, over 1 Hz to 100 MHz, with the ladder represented by its Thevenin resistance.

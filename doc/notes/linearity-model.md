# Linearity model

The DNL and INL rows are judged on the nodal model of the ladder in model/ladder.py, with every resistance taken from an operating-point run of the ladder, its eleven switch drivers, the replica loop and the bias block at the corner and mismatch sample being judged. The full 1024-code record would need a transistor-level operating point per code, so the transistors are simulated at six codes and the model fills in the rest.

## Model

The model writes KCL at the VREF pin, the ladder nodes N0 to N8 and TAP for every code at once and solves them with numpy. Each leg is its poly resistance in series with the PMOS to the pin when its bit is set, or with the NMOS to ground when it is clear. The termination leg has only its NMOS. Each rung is its poly plus its res_generic_m1 metal, and the shunt runs from TAP to ground. VREF reaches the pin through its source resistance, so the drop with the code-dependent input current is part of the solution. Switch nodes and rung middles follow from the branch currents. Wiring resistance from the layout is added in series with each leg, rung and the shunt.

DNL is taken against the average step from code 0 to code 1023. INL is taken against the line through codes 86 and 938 (0.1 V and 1.1 V at VOUT). Both are in LSB, and each row takes the largest magnitude.

## Bench

`python3 benches/linearity.py` is a command bench of signoff/dac10.toml. It writes its own deck in the run folder and runs ngspice at codes 0, 1023, 341, 682, 511 and 512, so that every leg is seen with each switch on at a useful current. It prints the ladder's labelled nodes, the VREF pin and the current into the pin with 16 digits, then solves in two stages. KCL on the resistors alone gives the ratios of every leg, rung poly, rung metal and the shunt, and the pin current gives their scale. Each switch's resistance is then the least-squares ratio of its drop to its leg current. A straight-line fit of the pin voltage against the pin current gives VREF and its source resistance.

| Figure | Meaning |
|---|---|
| dnl_lsb, inl_lsb | Largest DNL and INL magnitude, judged |
| dnl_signed_lsb, dnl_code, inl_signed_lsb, inl_code | The same with sign and code |
| carry_512_dnl_lsb | DNL of the 511 to 512 step |
| carry_512_transistor_lsb | The same step taken straight from the simulated TAP, as a check on the model |
| rn_minus_rp_ohm, rp_mean_ohm | Mean NMOS minus PMOS resistance, and the mean PMOS resistance |
| network_residual_ppm | RMS KCL miss of the resistor solve, in ppm of a nominal leg current (VREF/3R) |
| fit_tap_error_lsb | Largest miss of the model against the simulated TAP, in LSB of the tap |
| switch_spread_ohm | Largest spread of a switch's chord resistance over its codes |
| vs_v | VS at code 1023 |

The bench fails when ngspice fails or falls back to a transient operating point, when a probe is missing or unreadable, when the network residual exceeds 0.01 ppm, or when the model misses TAP by more than 0.005 LSB of the tap. The solved parameters are written to ladder_parameters.json in the run folder.

Pass `--wiring FILE` with a CSV of `path,ohms` lines (paths leg0 to leg9, legT, rung1 to rung9 and shunt) to add layout wiring before the 1024-code solve. Pass `--probes FILE` to solve a probe file again without simulating.

The bench also simulates the buffer, the trim DAC and a metal resistor in every sample and composes VOUT from them, as the design note on the VOUT error model describes.

# Sign-off time of dac10

## Failure

CI took 3250 s and 3566 s at its last two whole runs on 8 cores, against an aim of 40 minutes. The dac10 configuration set the length: about 2560 s for its rows, then 660 s to 994 s for its five planted faults, which run one after another. Its benches used about 20,000 CPU-seconds.

## Cause

The cost of each bench was measured with `signoff sim signoff/dac10.toml BENCH --corner tt -j 1` while other jobs shared the machine, so the seconds below are indicative to about 20%. Summed over every run, these rates give about 11,300 CPU-seconds against the 20,000 seen in CI, so under CI's load a run takes about 1.7 times as long.

| Bench | Runs in CI | Seconds a run at tt |
|---|---|---|
| settling | 5 corners | 477 (579 at ss_cold) |
| offset | 5 corners, 10 samples | 35 |
| linearity | 5 corners, 20 samples and mismatch off | 12 |
| agreement | 5 corners, 5 samples | 48 |
| vs_mismatch | 5 corners, 20 samples | 8 |
| ladder | 5 corners | 157 |
| function | 5 corners | 120 |
| powerdown | 5 corners | 84 |
| wakeup_86 | 5 corners | 78 |
| powerup | 5 corners | 71 |
| vs_loop | 5 corners | 60 |
| testmode | tt | 440 |
| supply | tt | 50 |
| carry, trim, buffer_loop, vs_ota | 5 corners | 1 to 14 |
| buffer_offset | tt, 30 samples | 1.5 |

Three things made the time:

- The settling bench ran 60 us at a 2 ns step, and two thirds of its time points fell in the 40 us of power-up before the step, although VOUT was within 3 uV of its final level after 15 us.
- Every operating point in the offset, linearity and agreement decks fails ngspice's plain Newton attempt (100 iterations) and then converges by gmin stepping, so each costs about 2 s on the whole core. The offset search also reloaded the netlist with every trim code.
- The power-down fault reran the 160 us powerdown bench at five corners after the rows had ended.

The transient decks used ngspice's default sparse solver. KLU solves the same transient of the whole macro in about half the time.

## Fix

- The settling bench steps at 20 us and holds each level 5 us, stopping at 30 us. It fails if VOUT moves by more than a tenth of the half-LSB band over the last 2 us before the step or of either level, so a shortened level can never give a settling time from an unsettled end value. It uses KLU.
- The transient benches function, supply, testmode, ladder, powerdown, wakeup_86 and powerup use KLU.
- The offset search alters the trim, code and supply sources in place and sets the temperature with `option temp`, instead of alterparam and reset.
- The offset, linearity and agreement decks set `noopiter`, so each operating point goes straight to gmin stepping.
- The powerdown_held bench holds EN low from the operating point onwards and averages the supply current from 10 us to 20 us. The power-down fault is aimed at its row (powerdown_current_held), about 15 s a corner instead of about 140 s. The powerdown bench and its row are unchanged.
- `make signoff` starts dac10 first and runs the drawn blocks' configurations at niceness 10.

| Bench | Corner | Before | After |
|---|---|---|---|
| settling (us, rise and fall) | tt | 0.41704, 0.44116 |
| settling (us, rise and fall) | ss_cold | 0.40815, 0.44442 |
| settling (CPU-seconds) | ss_cold | 611 |
| offset, 10 samples (LSB, trimmed) | tt | -0.12776 to 0.14972 |
| agreement, 2 samples (LSB) | tt | 0.00492 to 0.00938 |
| linearity, mismatch off and 2 samples (DNL, LSB) | tt | 0.03276, 0.15784 to 0.23744 |

The settling times agree to 0.1 ns, a twentieth of the bench's 2 ns step, and the wake-up times to 0.7 ns of a 50 ns step. The power-down current moved by 0.04%, about the simulator's relative tolerance of 1e-4. Every trial of the offset search, every printed figure of linearity and agreement, and the agreement bench's core operating points are unchanged.

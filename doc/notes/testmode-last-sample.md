# Test-mode bench missed the last carry

## Failure

The first testmode run gave a carry error of 211 LSB at VOUT and 2.5 LSB at TEST_OUT, all of it on the major carry (511 to 512), while the nine other carries agreed with the static sweep within 0.001 LSB.

## Cause

The major carry is the last pair of the sequence. The bench dropped TEST_EN at 209 us, but the last code is held until the TCLK edge at 210 us and was sampled at 209.8 us, after test mode had ended and the output had started toward the normal-mode code.

## Fix

TEST_EN now falls at 211 us, one microsecond after the sequence wraps, and the static sweep starts at 212 us. Every sample of the sequence lies inside test mode. The static sweep holds each code for 4 us, which is ten settling times, to shorten the run.

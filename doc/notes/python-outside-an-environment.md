# Python packages outside an environment

## Failure

On a fresh clone with the operating system's own python3 first on PATH and an empty HOME, `make sim-function` stopped at its first step with "error: externally-managed-environment". The Debian Python refuses pip installs into its own site-packages.

## Cause

The Makefile and CI installed the packages with `python3 -m pip install` into whatever Python came first, which only worked where that Python was a private one.

## Fix

`make packages` builds a virtual environment under build/venv with the first python3 on PATH and installs requirements.txt into it. Every Python step of the Makefile runs the environment's interpreter, and the Makefile puts the environment's bin first on PATH, so the command benches that signoff starts as `python3 benches/...` run in it too. CI installs python3-venv where the standard library lacks ensurepip. With /usr/bin/python3 (3.13) first on PATH and an empty HOME, `make sim-function` and then `make test` passed on a fresh clone (246 tests).

The same trial with /usr/bin first on PATH also found /usr/bin/iverilog, which is Icarus 12, while ngspice's d_cosim loads the Icarus 13 runtime and stopped with "VVP input file 12.0 can not be run with run time version 13.0". The logic build now stops with a clear error when the iverilog on PATH is not version 13.

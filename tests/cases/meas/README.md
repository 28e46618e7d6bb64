# Measurement test inputs

These files are written by `make_cases.py`, and `ngspice_rc.txt` by ngspice from `ngspice_rc.sp`, so they must not be edited by hand. We regenerate them with `python3 tests/cases/meas/make_cases.py`, adding `--ngspice` to rerun the deck as well (it needs ngspice on the path), and then run `make -C meas test`. `--folder DIR` writes the files elsewhere, so `cmp` can check that the committed ones are current.

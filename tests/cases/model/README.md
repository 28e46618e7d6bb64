# Model test inputs

These files are typed in for the link model's tests and for development. None of them is the output of a bench run.

| file | contents |
|---|---|
| `params_tt.txt` | a whole parameter file at tt with ideal tail currents, a linear replica curve, a 50 ohm leg at code 71, a pad step that rises linearly over 25 ps and a reference 150 mV high at the first decision that falls with 9 ns |
| `params_garbled.txt` | a number with two points on line 5 |
| `params_repeated.txt` | `vdd_v` given on lines 1 and 3 |
| `params_missing_key.txt` | only `vdd_v` and `rscale` |

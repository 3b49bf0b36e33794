# Inputs of tests/test_channel.py (written for the project)

Whole channel parameter sets for `model/channel.py --params FILE` (TOML; every key is required).

- `params_default.toml`: the built-in set (`DEFAULTS` in model/channel.py) written out; it must
  give channel files byte-equal to those the built-in set gives.
- `params_missing.toml`: `k_cap` left out.
- `params_garbled.toml`: `k_ind` given as the string `"0.O8"` (a letter O for a zero).
- `params_misspelled.toml`: `brd.length_mm` spelled `lenght_mm`.
- `params_not_toml.toml`: a value `0.020.5`, which is not TOML.
- `params_corners.toml`: a dielectric corner typed 61 GHz for 16 GHz, breaking the geometric series.
- `params_negative.toml`: a loss target of -3 dB.

Every file but `params_default.toml` must make the generator exit non-zero with a message naming
the parameter, and write no file.

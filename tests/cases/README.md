# Test cases

Most files here are written by hand for one test each. The files below were taken from the
bench's own output and are kept as they were written, apart from the damage that a case names.

| File | Taken from | Used by |
|---|---|---|
| `fit/devices_pair.csv` | the two smooth-law rows of sg13g2_inv_2's pair in `build/fit/tt/devices.csv`, written by `python -m plumbdelay fit --corner tt` on 2026-12-21 at e58bb73 | the transfer-curve gain test in `tests/test_devices.py` |
| `fit/pairs_inv_2.csv` | the `smooth pair` row of sg13g2_inv_2's pair in `build/fit/tt/pairs.csv` from the same run | the same test |
| `caps/rows_good.dat` | the first copy's six columns of the first six lines of `build/run/caps/tt/sg13g2_nand3_1/Y.A.B_C/cap_plane.rows.dat`, written by `python -m plumbdelay caps --corner tt --library --no-current` (`make`) on 2026-12-21 at e58bb73 | the row reader tests in `tests/test_caps.py` |
| `caps/rows_truncated.dat`, `rows_short.dat`, `rows_garbled.dat`, `rows_not_finite.dat` | copies of `caps/rows_good.dat` with the last line cut, a line removed, a word in place of a number and a `nan` | the same tests |
| `paths/chain_a_to_w.sta.out` | the four reports of the chain's a to w path at 0.1 ns (tables and SDF, both input edges) and the closing line of `build/timing/spice/tt/chain/sta/sta.out`, written by `python -m plumbdelay paths --variant spice --corner tt` on 2026-12-21 at 05a69e5 | the report parser tests in `tests/test_paths.py` |
| `liberty/sg13g2_nand3_1_spice_tt.lib` | `build/lib/spice/tt/sg13g2_nand3_1.lib`, written by `python -m plumbdelay liberty` on 2026-12-21 in the main checkout's build, the cell group that `tests/fixtures/reference/reference.tt.csv` compares (its own_ps equal these values at every row) | the hand check in `tests/test_reference.py` |

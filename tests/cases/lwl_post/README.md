# Cases of libas.measure.lwl_post

`steady/run.log` is the ngspice log of one run of the lwl bench at tt (1.2 V, 27 C) by `signoff sim`,
the run that `make vwl` makes for tt:

    signoff sim signoff/sram16x16.toml lwl --corner tt --out build/vwl/tt

The log does not record its command line. Its circuit line is the title that signoff writes at the
head of the deck (`* run at tt, 1.2 V, 27 C`, which ngspice prints in lower case), and the rest
holds ngspice's own notes and the lines of the deck's `print` and `meas` commands. The deck was
`benches/lwl.sp` as it stood when these cases were added, before the bench took step control
(`.options trtol=1` and `tran 10p 181n 0 50p`), so the 18,498 data rows are those of the old
`tran 10p 181n`. The figures belong to the generator of that time, and the tests use them only as
numbers.

Every other log is a copy of `steady/run.log` edited by hand for tests/test_lwl_post.py. Only the
lines named below were changed, so the `at=` times of the peaks are still those of the tt run.

| case | edit | expected |
|---|---|---|
| `rising_past` | peaks 560, 580, 600, 605.01, 606, then 606.5 mV | accesses_to_steady = 4, also from `python -m libas.measure.lwl_post` |
| `rising_under` | as rising_past with 604.99 mV at access 4 | accesses_to_steady = 3 |
| `falling_past` | peaks 600, 580, 560, 554.99, 554, then 553.5 mV | accesses_to_steady = 4 |
| `falling_under` | as falling_past with 555.01 mV at access 4 | accesses_to_steady = 3 |
| `never_steady` | peaks from 556 mV down by 6 mV an access to 466 mV | fails, not steady at access 16 |
| `missing_peak` | the wl_peak_7_mv line deleted | fails, no peak for access 7 |
| `garbled` | wl_peak_7_mv printed as `5.89x2775e+02` | fails, not a number |
| `no_wake` | wake_gap_end set to 2.514e-02 (25 mV, over the deck's 10 mV), and the vwl_woke and vwl_wake_ns lines replaced by the deck's echo for a rail that has not woken | fails, vwl_wake_ns printed 0 times |

The test writes its other bad logs (a repeated peak, a 17th peak, a nan, a fallback operating point)
from `steady/run.log` into a temporary folder, so they are not kept here.

# The trim's runs in CI

## Failure

The first `.ci/run` with the trim's rows was stopped at its 7200 s limit while `signoff run signoff/multiplier.toml` was still closing; its spec check had taken 6619 s. Twelve of the 60 mismatch searches had also failed, the first at tt, high range, sample 6.

The bias block's configuration failed too, when run on its own: its startup bench, and the transconductor configuration's channel bench, instance the whole multiplier, which now holds trim_sources and trim_integrator, and neither configuration listed them (ngspice: unknown subckt trim_sources). Both now list the trim's blocks; `signoff run signoff/bias.toml` is SIGNOFF OPEN with only its not-drawn row, and the channel bench of signoff/transconductor.toml read 0.447 % FS at tt (`signoff sim`).

## Cause

- The configuration ran 80 searches, 70 in the trim bench and 10 more in a separate grid bench that repeated the corners' searches before fitting the grid. A search takes seven transients of 20 us, each from an operating point of its own, and two more operating points of the whole multiplier, four to six minutes of one core on a lightly loaded machine.
- The sweep of every code was a transient staircase of 512 us at a 10 ns step, about 1000 s a corner, ten times.
- With eight runs at once each took about one and a half times as long as alone.
- Some samples' operating point failed: at tt, high range, samples 12 and 14 went through gmin stepping, source stepping and ngspice's transient fallback without converging (`signoff sim ... trim --samples 30`, with the bench below but before its last change). The typical circuit's operating point converged from nothing at every corner, and as nodesets it brought sample 12's to convergence in 17 iterations.
- Sample 6 stopped with a timestep too small in three of its seven comparisons at the 40 ns step, at the TPH edge and during the flip, always at node iref_n. Its last comparison stopped again at the 10 ns retry, and the bench failed as it must when a comparison cannot be read. The same deck ran through at 25 and at 15 ns, and with 1 pF on the IREF pin or a 20 ns TPH edge, so the stop depends on where the timepoints fall and not on the circuit's state. Over the earlier single-bench runs 27 of 231 comparisons stopped once.

## Fix

- The trim bench fits the grid at its final code in the corners' runs, and the grid bench is gone. Mismatch runs, whose rows read only the search, skip the grid; the bench knows them by the header's mismatch model sections.
- The grid is one DC sweep along a path through its 21 × 17 points: Iin steps up at one FB level and down at the next, so that every step of the sweep moves Iin or FB by one step, and the sweep needs one operating point. The seventeen sweeps of Iin from zero, one at each FB level, each started from an operating point of their own. At tt, high range, code 64, the path read the same slope (5044.13 against 5044.12 1/A) and nonlinearity (0.2268 against 0.2267 % FS) in about 30 s against about 150 s.
- A mismatch sample's operating point starts from nodesets of the typical circuit's, found in a run with the header's mismatch sections replaced by the typical ones.
- With that, sample 12's search ran through, but the operating point at its final code with TPH high then failed in the same way. The test currents at the final code are now read in one transient from the comparisons' own operating point, with the integrator held in reset: 0.1 us before TPH rises and 1.9 us after, as a comparison takes TPH's edge.
- Every comparison now starts from the same operating point, at the code held before the search, and its transient changes the code to the trial code as the reset begins, as the search's logic will. The operating point is found once in a run of its own and given back to the search as nodesets, so each comparison's operating point converges in about 14 iterations instead of about 1400 to 1900 (tt, high range, code 64: 1.5 s against 6.3 s).
- The comparisons run with trtol=3 in place of ngspice's 7. In a search at tt with the changes above, five of fourteen comparisons stopped at 9.10 us or 9.54 to 9.57 us, the TPH edge and the flip delay's crossing. Run alone, the four that stopped at 40 ns (codes 72 high, and 72, 68 and 65 low) stopped again at the same times at trtol=7 and ran through at trtol=3, for 6945 to 8122 transient iterations, about 10 to 20 % more than a comparison that does not stop. Sample 6's code 65, high range, also ran through at trtol=3.
- reltol=3e-4 over the project's 1e-4 was tried and dropped. Alone, the comparisons at code 72 (high range) and 65 (low range) took 5441 and 6280 transient iterations against 6945 and 8122, the integrator's output at the end of phase 2 moved by 1 and 3 uV, against about 20 mV for a step of the code, and the search at tt read the same codes and k_trim. Over the mismatch samples, though, 21 of the 22 low-range searches run at 3e-4 stopped one to four times and were run again, about two comparisons more a search, while none of the 40 searches at 1e-4 in the same run stopped (`signoff sim signoff/multiplier.toml trim --corner tt --samples 30 --at high_range=1,0`).
- A comparison that still stops is run again at 25, 15 and then 10 ns, until one reaches its end. The bench still fails when the last one stops, and when the log holds a stop that was not run again.
- The sweep runs at a 100 ns step, with retries at 40 and 10 ns. At tt in the low range it read a range of 0.8658 to 1.1317 of the mid-range code's k, a largest step of 0.2234 % and a smallest step of 0.922 of the mean, the same at a 40 ns step to within 0.0002 % and 0.001; at 40 ns in the high range it took 503 s with few other runs on the machine and read 0.8657 to 1.1320, 0.212 % and 0.983. The input network's block bench gives static steps of 0.210 %.
- `make check` runs the multiplier's configuration beside the other configurations, which took about six minutes in a row before the trim, and prints its output when it ends.
- Operating points by DC sweep were tried and dropped for the code and the phases. A DC sweep of every code through a bench decoder, a DC sweep of TPH for the two phases and one nested DC sweep for the grid each fell back to gmin stepping at almost every point, about 1400 iterations a point, because a step that flips logic levels, or that takes Iin back from full scale to zero, does not converge from the previous point. A decoder whose bits ramp between codes failed at the first half-way point.

## The run with these changes

`.ci/run` on a clean clone at commit 6feda1b passed every row but trim_gain_mismatch, which stands in signoff/pending, and caught the faults on Iref and on FB and VREF; it took 7016 s on 8 cores and failed, because the patch of the two faults on R_L (tests/faults/rl_four_units.patch) no longer applied to the input network that the trim had changed. The patch now takes one of R_L's five base strips out; applied to a copy, it took the ratio row at tt to −17.26 % (`signoff sim signoff/multiplier.toml ratio --corner tt`). The multiplier's rows ended about 92 minutes after the start, with the other configurations run beside them. The searches took six to nine minutes each with eight at once, and the sweeps of every code ran only after the last search. The fault on Iref then ran its ten searches two at a time for about 30 minutes. Two changes followed, without a whole run since: trim_gain now holds the high range and trim_gain_low the low, so that the fault runs the five high-range searches alone, and the sweep's rows come before the searches' in signoff/multiplier.toml, so that the sweeps can start beside the searches.

# Trim search: a stale or partial verdict

The benches' trim search copied each trial's `arm_peak` into the const plot, and ngspice looks a vector up in the current plot first and then in const. A trial whose measure failed therefore read the previous trial's verdict. A trial whose transient stopped early was worse, because `meas ... max` still returns the largest value of the part that ran. On a stand-in that stops with a time step too small at 25 ns, the aborted trial at code 8 read 1.2 V, fired, and the search ended at code 7 where the stand-in switches at 13. The search window also opened at 10 ns, before the 20 ns strobe, so a trial whose operating point left `arm` high read as fired. A low code only helps arming, so walk passed and nothing reported the bad trim.

We now set every verdict to -1 in const before its transient, measure `arm` before the strobe (10 to 19.5 ns) and after it (21 to 60 ns) apart, and take the last time point of the run. Each trial is written to a record file (`walk_trim.txt`, `leakwalk_trim_0na.txt`, `leakwalk_trim_700na.txt`) with the code tried, both maxima and the end time, followed by the final code. A trial counts only if both measures ran, `arm` was low before the strobe and the run reached 60 ns. The walk and leakwalk posts replay the search from the record and fail when a trial is invalid, when the trials do not follow the search's order, when the final code disagrees with the trials, or when the record is missing.

`tests/test_trim.py` runs the search on the stand-in with a trial that aborts (codes 8 and 14) and with `arm` high before the strobe (code 12). Each leaves four valid trials and makes the post fail. The walk bench at tt without mismatch gave code 11 from five valid trials and 29 ps of walk.

* made-up deck for the watcher's test
*==============================================================================
* watch_run.sp   Stop time for tests/test_watch.py
*==============================================================================
vdd vdd 0 1.2
r1 vdd out 1k
c1 out 0 1p

.control
* tran 1n 10n is a comment, not the analysis
set num_threads=1
tran 0.5n 3.99u 0 1n
.endc
.end

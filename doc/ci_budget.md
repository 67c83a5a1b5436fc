# CI budget

CI must end within 60 minutes on an 8-core and on a 2-core machine. Every ngspice run is single-threaded in its own folder, and signoff runs its jobs in a pool sized to the cores it may use.

## OTA loop bench

The ota_loop bench runs 45 times in `signoff run signoff/nss_mdac.toml`: once at each of the five corners and once for each of the 40 mismatch samples at tt, each run with six AC sweeps of the extracted OTA (20 points a decade, 1 Hz to 10 GHz). report.json gives only the whole spec check's time, so the time of each run is taken from its folder under build/signoff/nss_mdac/spec/ota_loop, as the time between the deck (run.sp) and the last write of its log (run.log).

| run | seconds, 2 cores | seconds, 6 cores |
|---|---|---|
| tt | 32 | 21 |
| ss_cold | 50 | 48 |
| ss_hot | 33 | 31 |
| ff_cold | 36 | 50 |
| ff_hot | 18 | 18 |
| 40 samples at tt, median (least, most) | 20 (17, 53) | 20 (16, 38) |
| sum of all 45 runs | 1036 | 1010 |
| spec check, from report.json | 530 | 186 |

The 2-core column is the run of `.ci/run` below. The 6-core column is `taskset -c 2-7 signoff run signoff/nss_mdac.toml` in the working copy on the same commit, made while that CI run held cores 0 and 1. The cold corners take longer because their operating points need more iterations. At 40 points a decade the spec check took 823 s on 2 cores (an earlier run of the same kind on commit 388255a), so the sweep was halved; the known-answer test shows the margins move by about 0.01 degree and the crossing by 0.04 % at 20 points a decade.

## Tile benches

The three characterisation benches of signoff/tiles.toml run once at each of its three corners (tt, ss_cold, ff_hot), each an operating point or a short AC sweep on one extracted tile. Times are taken the same way as above, in the 2-core run below, so they include any wait for a free core after the deck was written.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| mirror (seconds) | 15 | 15 | 2 |
| caparray (seconds) | 1 | 2 | 1 |
| rstring (seconds) | 1 | 0 | 0 |

The spec check of tiles took 26.5 s in report.json, and DRC, LVS and PEX of the 47 cells 28 s each.

## One run of CI on two cores

`env -i HOME=$(mktemp -d) PATH=... taskset -c 0,1 bash .ci/run` on a clean clone of commit 8f68876 passed in 8.7 minutes.

| step | minutes |
|---|---|
| packages (make and patch, already installed) | 0.0 |
| tools | 0.0 |
| venv and pip | 0.4 |
| build (the OTA and the 47 tiles) | 0.1 |
| make test | 8.2 |

Inside make test, pytest took 23 s (403 tests), the centroid test and the ring check a few seconds, the nss_mdac run 414 s of spec check (the 45 ota_loop runs, whose times in that run were tt 23 s, ss_cold 36 s, ss_hot 27 s, ff_cold 32 s, ff_hot 15 s, and a median of 15 s over the 40 samples, 814 s in all), 36 s of DRC and 7 s for its five faults, and the tiles run about a minute. The clone had no locked limits beside it, so signoff marked its lock check not applicable there; the runs in the working copy compared the lock and passed.

## MDAC benches

The MDAC's settling and gain benches run on the extracted MDAC (about 2900 coupling capacitors), with
ngspice's KLU solver (benches/nss_mdac/README.md). Times are taken from the run folders as above, in
`signoff run signoff/nss_mdac.toml` on the working tree that became commit 007df1e, on all eight cores,
which that run shared with nothing else. It was stopped after the settling runs, the five gain corners
and 23 of the 40 gain samples, so the gain row at 1.2 V and the faults are not in it.

| bench | runs | seconds a run | core-minutes |
|---|---|---|---|
| settling | 5 corners | 760 (ss_hot) to 799 (tt) | 64 |
| gain | 5 corners | 145 (ss_hot) to 162 (ff_cold) | 13 |
| gain, at 1.2 V for the supply row | 5 corners | about 150 | about 13 |
| gain, mismatch | 40 samples at tt | median 168 of 23 runs | about 112 |
| ota_loop | 45 | tt 24, median 16 over the samples | 17 |

The nss_mdac spec check thus needs about 220 core-minutes, against about 145 on the schematic and 17
for the OTA alone. On eight cores the five settling runs set its length, about 13 minutes, with the
gain runs beside them, so the spec check takes about half an hour. On two cores it would take about two
hours, and building the MDAC takes 6.5 minutes (the router, single-threaded), once in `make` and once
more in each of the five faults whose build remakes it.

A settling run on the schematic took 468 s and a gain run 223 s of CPU time at tt (benches/nss_mdac/README.md),
so extraction makes a settling run about 1.7 times longer even with the KLU solver, which halved a gain run on the
extracted netlist.

CI does not end within 60 minutes on two cores. `env -i HOME=$(mktemp -d) PATH=... taskset -c 0,1
bash .ci/run` on a clean clone of commit 940481c (the MDAC laid out, no bandgap yet) took 203 minutes
and failed only on the tail_quarter fault's time-out:

| step | minutes |
|---|---|
| packages, tools | 0.0 |
| venv and pip | 0.5 |
| build (the MDAC's routing included) | 7.9 |
| make test | 195.0 |

Inside make test, pytest took 49 s (687 tests), the nss_mdac spec check 7400 s (123 minutes, against
about 110 from the summed run times), its faults check 4139 s (69 minutes, set by tail_quarter's
60-minute time-out), and tiles about 5 minutes. The bandgap, which that commit does not have, adds
about 22 minutes on two cores by its CPU time. The short forms that would bring it near the budget were
tried (benches/nss_mdac/README.md, "Solver and time step"): a 5 ns step with trtol=1 cut the schematic
runs to 93 s (gain) and 124 s (settling) at tt with figures within a tenth of their margins there, but
writes fewer points than the post scripts ask for, and a 1 ns step stopped on a time step too small at
tt or ff_cold. Neither was taken. The 40-sample gain row alone is about 112 core-minutes, and the
specification asks for 40 samples.

## Bandgap benches

signoff/bandgap.toml runs its six benches on the bandgap's schematic, since the layout is not drawn
yet. Times are taken from the run folders as above, in `taskset -c 2-7 signoff run
signoff/bandgap.toml` on the working tree of the bandgap's first commit, which shared the machine
with a CI run pinned to cores 0 and 1. Its spec check took 480 s and 45 CPU-minutes.

| bench | runs | seconds a run | CPU-seconds in all |
|---|---|---|---|
| vref | 5 corners and 40 samples at tt | 44 to 52 at the corners, median 32 over the samples | 1497 |
| tempco (stretch rows, eight temperatures a run) | 5 corners and 40 samples at tt | 21 to 26, median 24 | 1067 |
| startup | 5 corners | 5 to 6 | 28 |
| line | 5 corners | 6 to 7 | 30 |
| psrr | 5 corners | 6 to 8 | 34 |
| noise | 5 corners | 2 | 10 |

The 40 tempco samples serve only the tempco_mc stretch row and take about 40 % of the time. The
plan's 3 minutes on eight cores holds only on a whole machine, and on two cores the bandgap needs
about 22 minutes against the planned 10.

`make test` no longer builds the views a second time: `make` leaves a stamp, build/.built, and
`make test` rebuilds only when a file under gatra/ or pyproject.toml is newer than it. That saves the
MDAC's 6.5 minutes of routing once in every CI run.

tail_quarter's run in the faults check holds five settling runs of the extracted MDAC with a starved
OTA, 15 to 18 minutes each, and signoff ran them mostly one after another in both CI runs above, so it
passed the default 60-minute time-out of a fault's run. signoff/nss_mdac.toml sets patience = 3, so
that run may take 180 minutes. On two cores that adds about 20 to 30 minutes to the 203 above.

# CI budget

CI runs `.ci/run` on a clean clone. Every ngspice run is single-threaded in its own folder, and signoff
runs its jobs in a pool sized to the cores it may use. Our target is 60 minutes on two cores. It is not
met: the runs that the specification asks for take about 340 CPU-minutes (Two cores, below).

## Short forms

Each bench runs only as long as its figures need. What each short form leaves out:

| bench | short form | left out |
|---|---|---|
| ota_loop | six AC sweeps of the extracted OTA at 20 points a decade, 1 Hz to 10 GHz | finer sweeps; at 40 points a decade the margins moved by about 0.01 deg and the crossing by 0.04 % in the known-answer test |
| settling | four FS/2 residue steps from inputs of at most ±FS/4, each read after 250 ns and after a 1 us amplify phase, in a 13 us transient | the output's drift after 1 us (within 47 uV at tt and about 250 uV at the hot corners from 1 us to 5 us); inputs beyond ±FS/4; codes other than 3, 4 and 5 (benches/nss_mdac/README.md) |
| gain | ±FS/8 inputs at code 4, codes 5 and 3 at zero input, then ±FS/16 held for six periods each at code 4, 10 us at IBIAS 1.7 uA, then 1.5 us at 2.3 uA for the supply figure | CB2's path at ±FS/2 and the other codes; the 2.3 uA part also runs in every mismatch sample, where no row reads it |
| bandgap benches | on the schematic, since the layout is not drawn yet; tempco at eight temperatures | the extracted bandgap |

The settling bench's long phase was 5 us and its transient 29 us until commit e979359. The 1 us phase
halved a settling run on the extracted MDAC, from 760 s to 799 s (commit 007df1e, on eight cores)
down to 346 s to 363 s (the CI run of commit b77caee, on six cores), and moved the
worst settling error by 0.0003 %FS at tt (benches/nss_mdac/README.md, Settling).

## Time of every bench

From `.ci/run` on a clean clone of commit f87a0de pinned to cores 1 to 7 (below). report.json gives
only the time of a whole check, so the time of each run is taken from its folder under
build/signoff/NAME/spec, as the time between the deck (run.sp) and the last write of its log
(run.log). On seven cores the figures include any wait for a free core after the deck was written.

| bench | runs | seconds a run, seven cores | CPU-seconds in all |
|---|---|---|---|
| ota_loop | 5 corners; 5 at IBIAS 2.3 uA and 1.2 V; 40 samples at tt | 18 to 35; 12 to 29; median 14 (12 to 36) | 872 |
| settling | 5 corners | 230 to 266 | 1224 |
| gain | 5 corners; 5 at 1.2 V; 40 samples at tt | 214 to 237; 213 to 224; median 231 (208 to 264) | 11542 |
| bandgap vref | 5 corners; 40 samples at tt | 13 to 15; median 15 (12 to 21) | 694 |
| bandgap tempco | 5 corners; 40 samples at tt | 12 to 15; median 15 (11 to 18) | 649 |
| bandgap startup, line, psrr, noise | 5 corners each | 1 to 5 | 64 |

The spec check of nss_mdac took 2007 s and that of the bandgap 218 s in report.json. The 40 gain
samples alone are about 150 CPU-minutes, since each runs the extracted MDAC (about 2900 coupling
capacitors) for 11.5 us of transient. With the 4 us sequence before the held periods (the CI run of
commit b77caee on six cores) a gain run took 126 s to 199 s and the 50 runs 8244 CPU-seconds.

## One run of CI on seven cores

`env -i HOME=$(mktemp -d) PATH=... taskset -c 1-7 bash .ci/run` on a clean clone of commit f87a0de
passed in 71.2 minutes.

| step | minutes |
|---|---|
| packages (make and patch, already installed), tools | 0.0 |
| venv and pip | 0.4 |
| build (the MDAC's routing included) | 5.0 |
| make test | 65.8 |

Inside make test, pytest took 43 s (761 tests), the centroid test and the ring check a few seconds,
the bandgap's run about 4 minutes (its spec check 218 s), and the nss_mdac run about 61 minutes: DRC,
LVS and extraction under a minute, the spec check 2007 s and the faults check 1652 s. In the faults
check, five faults remake the MDAC side by side, cf_doubled then runs five gain runs and tail_quarter
five settling runs on the extracted MDAC. The tiles run took half a minute. The clone had no locked
limits beside it, so signoff marked its lock check not applicable there.

## Two cores

`env -i HOME=$(mktemp -d) PATH=... taskset -c 0,1 bash .ci/run` on a clean clone of commit b77caee,
before the gain bench held its input, passed in 153.3 minutes, against our 60. No two-core run has been
made since. The held periods added about 55 CPU-minutes to the gain runs of the spec check (above).

| step | minutes |
|---|---|
| packages, tools | 0.0 |
| venv and pip | 0.4 |
| build | 5.8 |
| make test | 147.1 |

Inside make test, pytest took 63 s, the bandgap's run 22 minutes (its spec check 1257 s), the nss_mdac
run 124 minutes (its spec check 4974 s and its faults check 2477 s, every fault caught), and the tiles
run about a minute. A single bench run took about as long as on six cores (settling 339 s to 368 s,
gain median 132 s over the samples).

The runs that the rows ask for add up to about 250 CPU-minutes in the spec checks (the sums under
Time of every bench, with the bandgap), about 80 in the faults check (five builds of the MDAC at 6.5
minutes, five gain runs and five settling runs), 5 for the build and 3 for pytest and the tiles. That
is about 340 CPU-minutes, so two cores need at least 170 minutes. The 40 gain samples alone need about
75 minutes on two cores, and the specification asks for 40 samples. The short forms that would bring a gain run
near the budget were tried (benches/nss_mdac/README.md, "Solver and time step"): a 5 ns step with
trtol=1 cut the schematic runs to 93 s (gain) and 124 s (settling) at tt with figures within a tenth of
their margins there, but writes fewer points than the post scripts ask for, and a 1 ns step stopped on
a time step too small at tt or ff_cold. Neither was taken.

An earlier two-core run, on commit 940481c with the 5 us settling phase and no bandgap yet, took 203
minutes and failed only on the tail_quarter fault's time-out.

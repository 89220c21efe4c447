Cost
====

Release 3
---------

Paths at light fanout and the kit's own library
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit d550df8 holds the paths at light fanout to ASAP7's class bound, adds ``nand3_fanout_one_320ps`` and ``nor2_four_inputs_20ps`` to CI at every corner (``aoi22_one_input_20ps`` to the release check), and times every case a second time in OpenSTA with the kit's own library; its characterisation is that of 2e8745c. The clean-clone ``.ci/run`` of commit aacc0d6, whose code is that of d550df8, was green in 1,467 s (24 min 27 s) under ``taskset -c 0,1`` and in 963 s (16 min 3 s) under ``taskset -c 2-7``, the two started together on 2026-12-23 at 14:35 UTC with an empty HOME beside a copy of ``shared/``: 1,089 passed and 12 xfailed, asap7-ci OPEN with faults 3 of 3 and sky130hd-ci OPEN, both on pending rows only. The machine ran faster than on the day of b42b7bf: the ASAP7 sample at TT took 257 s on two cores against 540. The kit run adds a third OpenSTA run to each case; in the two-core run OpenSTA took 2.36 CPU s for all three runs of the 19 ASAP7 cases at TT together.

.. list-table:: Steps of ``make test`` of commit aacc0d6, wall seconds
   :header-rows: 1

   * - Step
     - 6 cores (``taskset -c 2-7``)
     - 2 cores (``taskset -c 0,1``)
   * - ``exgp run --sample`` ASAP7 TT
     - 140
     - 257
   * - ASAP7 FF and SS, beside the extraction and sky130hd TT, FF and SS
     - 125 and 108
     - 294 and 311
   * - sky130hd TT, FF and SS
     - 98, 113 and 224
     - 173, 240 and 340
   * - ``exgp effort`` ASAP7 TT, FF and SS, ``exgp check-effort`` ASAP7, and both for sky130hd
     - 11, 11, 11 and 11, 4 and 4
     - 13, 12, 11 and 12, 4 and 4
   * - ``exgp check-pincap``, ASAP7 TT, FF and SS, sky130hd TT
     - 11, 11, 11 and 3
     - 12, 13, 11 and 5
   * - ``exgp path``, ASAP7 TT, FF and SS (19, 17 and 17 cases), and sky130hd (10 cases)
     - 21, 17, 17 and 13
     - 30, 24, 23 and 18
   * - ``signoff run signoff/asap7-ci.toml`` beside pytest
     - 63 beside 184
     - 87 beside 217
   * - ``signoff run signoff/sky130hd-ci.toml``
     - 3
     - 3
   * - whole ``.ci/run``, with the virtual environment
     - 963
     - 1,467

The release build of commit d550df8 ran on all 8 cores with the ngspice cache of the release build of 2e8745c in its build folder, so its 9.1 minutes (``reports/release.md``) are not a cost figure: ASAP7 TT 39 s, FF 46 and SS 41, sky130hd TT 15, FF 17 and SS 13, then path 28, 51 and 22 for ASAP7 and 27 for sky130hd and signoff 124 for ASAP7 and 5 for sky130hd. The release build of commit 465fcc7, which changes only how ``exgp path`` compares the kit's headers, ran the same way in 7.6 minutes, with the same path figures and byte-equal release libraries. ``make lib`` of commit 2e8745c before it, whose characterisation is the same, ran from an empty build folder on the same 8 cores with a few short ``exgp effort`` and ``exgp path`` runs beside it: ASAP7 TT 255 s, then ASAP7 FF 247 and SS 223 beside the extraction (2 s) and sky130hd TT 345, FF 291 and SS 709, so sky130hd's corners set its length. Its release check was not run, and the two-core time of the release build was not measured again.

sky130hd edge charge and its path cases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit 4410bea writes the sky130hd capacitance from the edge charge, which runs the pin transients of every sky130hd cell again at 122.5 ps (TT, FF) or 223.6 ps (SS), and adds ten sky130hd path cases to CI. The clean-clone ``.ci/run`` of commit b42b7bf took 2,582 s (43 min 2 s) under ``taskset -c 0,1`` and 1,758 s (29 min 18 s) under ``taskset -c 2-7``, the two started together on 2026-12-23 with an empty HOME beside a copy of ``shared/``. Both failed in pytest on ``test_factor_caught_by_delay_on_sky130hd`` (a listed miss since commit 31396ff) and on the ASAP7 path gate at TT, FF and SS, with 1,057 passed and 11 xfailed and asap7-ci OPEN with faults 3 of 3. The pytest failure stopped ``make test`` before ``signoff run signoff/sky130hd-ci.toml``, the histograms and the corners reports, which took 5 s or less each in earlier runs. The machine was slower that day: the ASAP7 sample at TT, whose code and configuration are those of a71c6ef, took 839 CPU s of ngspice on two cores against 464, and its step 540 s against 297. So the step times below do not compare with those of a71c6ef, and the sky130hd sample's ngspice CPU (306, 335 and 658 s on two cores at TT, FF and SS, against 177, 194 and 433) grew by the same factor or less.

.. list-table:: Steps of ``make test`` of commit b42b7bf, wall seconds
   :header-rows: 1

   * - Step
     - 6 cores (``taskset -c 2-7``)
     - 2 cores (``taskset -c 0,1``)
   * - ``exgp run --sample`` ASAP7 TT
     - 316
     - 540
   * - ASAP7 FF and SS, beside the extraction and sky130hd TT, FF and SS
     - 265 and 213
     - 539 and 523
   * - sky130hd TT, FF and SS
     - 215, 224 and 414
     - 369, 439 and 549
   * - ``exgp effort`` ASAP7 TT, FF and SS, ``exgp check-effort`` ASAP7, and both for sky130hd
     - 24, 18, 19 and 18, 6 and 5
     - 20, 21, 19 and 20, 8 and 6
   * - ``exgp check-pincap``, ASAP7 TT, FF and SS, sky130hd TT
     - 19, 18, 17 and 5
     - 22, 21, 20 and 8
   * - ``exgp path``, ASAP7 TT, FF and SS, and sky130hd (11 cases)
     - 25, 21, 20 and 20
     - 39, 27, 27 and 23
   * - ``signoff run signoff/asap7-ci.toml`` beside pytest
     - 122 beside 302
     - 141 beside 352
   * - whole ``.ci/run`` up to the pytest failure, with the virtual environment
     - 1,758
     - 2,582

The sky130hd path step alone, on a sample build whose path folder was removed first, took 30 s under ``taskset -c 0,1`` on 2026-12-23, against 5 s for ``sky130hd_chain`` alone. The release build of commit d8af360 ran on all 8 cores with the ngspice cache of the release build of 5546db7 copied into its build folder, so its 12.4 minutes (``reports/release.md``) are not a cost figure; its two-core time was not measured.

Path cases at fanout one
~~~~~~~~~~~~~~~~~~~~~~~~

Commit e692dc6 adds nine path cases at fanout one and times them with the two ``small_load`` cases at every corner, in the release check and in CI. ``make test`` now runs every check after a path corner that misses and fails at its end. Its characterisation and its other checks are those of a71c6ef. The clean-clone ``.ci/run`` of commit 5546db7 under ``taskset -c 0,1`` took 2,559 s (42 min 39 s) on 2026-12-22 with an empty HOME beside a copy of ``shared/``, and that of commit e62246a under ``taskset -c 2-7`` took 1,657 s (27 min 37 s), started 23 minutes after it. Both failed on the path gate at TT, FF and SS alone, with 1,057 passed and 11 xfailed, asap7-ci OPEN with faults 3 of 3 and sky130hd-ci OPEN on pending rows only. The two-core run shared the machine with the release build and release check of 5546db7 for its first 15 minutes and with the six-core run for the rest. Its characterisation steps came out up to 1.9 times those of a71c6ef, so they are not a cost figure for the code. The path steps ran while the six-core run characterised ASAP7 at FF on the other cores.

.. list-table:: Steps of ``make test`` that changed, wall seconds
   :header-rows: 1

   * - Step
     - 6 cores (``taskset -c 2-7``), e62246a
     - 2 cores (``taskset -c 0,1``), 5546db7
     - 2 cores, a71c6ef
   * - ``exgp path``, ASAP7 TT, FF and SS, and sky130hd
     - 25, 19, 17 and 6
     - 61, 38, 34 and 5
     - 19, 12, 11 and 4

The release build of commit 5546db7 ran on all 8 cores from an empty build folder on 2026-12-22 in 66.4 minutes (``reports/release.md``), beside the ASAP7 CI sample of cdde168 for its first 19 minutes and the two-core CI run for its last 15: ASAP7 TT 651 s, FF 558 and SS 404 beside the extraction (3 s) and sky130hd TT 748, FF 516 and SS 1,168, effort 24, 21, 24 and 9, then check-effort 21 and 5, check-pincap 24, 24, 23 and 7, path 36, 35 and 22 for ASAP7 and 20 for sky130hd, signoff 194 for ASAP7 and 7 for sky130hd. Its release libraries were byte-equal to the committed ones. The two-core time of the release build was not measured again.

Edge-charge capacitance and loads down to 0.36 fF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit a71c6ef writes the ASAP7 capacitance from the charge over an FO4-length input edge, which runs the pin transients of R and L again at SS, adds 0.36 and 0.72 fF to the INVx2 load axis and 0.36 fF to NOR2x1's with fit points there (10 and 5 more per arc state), makes the effort report at FF and SS, and times the path cases at all three corners. Its clean-clone ``.ci/run`` was green in 1,603 s (26 min 43 s) under ``taskset -c 0,1`` and in 1,015 s (16 min 55 s) under ``taskset -c 2-7``, the two started together on 2026-12-22 with an empty HOME beside a copy of ``shared/``: 1,056 passed and 12 xfailed, asap7-ci OPEN with faults 3 of 3, sky130hd-ci OPEN, both on pending rows only.

.. list-table:: Steps of ``make test`` of commit a71c6ef, wall seconds
   :header-rows: 1

   * - Step
     - 6 cores (``taskset -c 2-7``)
     - 2 cores (``taskset -c 0,1``)
   * - ``exgp run --sample`` ASAP7 TT
     - 165
     - 297
   * - ASAP7 FF and SS, beside the extraction and sky130hd TT, FF and SS
     - 148 and 119
     - 304 and 335
   * - sky130hd TT, FF and SS
     - 114, 127 and 232
     - 242, 188 and 388
   * - ``exgp effort`` ASAP7 TT, FF and SS, ``exgp check-effort`` ASAP7, and both for sky130hd
     - 12, 12, 13 and 12, 4 and 4
     - 14, 14, 14 and 13, 5 and 4
   * - ``exgp check-pincap``, ASAP7 TT, FF and SS, sky130hd TT
     - 12, 12, 12 and 4
     - 14, 15, 13 and 5
   * - ``exgp path``, ASAP7 TT (carry cases, ``fanout_branching``, FO4 chains), FF and SS, and sky130hd
     - 11, 8, 7 and 4
     - 19, 12, 11 and 4
   * - ``signoff run signoff/asap7-ci.toml`` beside pytest
     - 70 beside 192
     - 115 beside 271
   * - ``signoff run signoff/sky130hd-ci.toml``
     - 4
     - 5
   * - whole ``.ci/run``, with the virtual environment and the reports
     - 1,015
     - 1,603

On two cores ngspice took 464, 284 and 301 CPU seconds for the ASAP7 sample at TT, FF and SS and 177, 194 and 433 for the sky130hd sample; on six cores 471, 316, 303, 191, 202 and 405. The new steps (effort at FF and SS, paths at FF and SS) add 51 s on two cores. The two-core run is 192 s longer than that of a7b3d81, within the hour of the budget.

The release build of commit 5b21cdd, whose package and configuration are those of a71c6ef, ran on all 8 cores on 2026-12-22 with the ngspice cache of earlier release builds copied into its empty build folder, so its 27 minutes (``reports/release.md``, with a release check run twice) are not a cost figure. Its 8-core steps from that cache were ASAP7 TT 43 s, FF 48 and SS 44, sky130hd TT 16, FF 23 and SS 16, effort 15, 14, 18 and 6, check-effort 15 and 6, check-pincap 15, 15, 15 and 6, path 13, 11 and 8 for ASAP7 and 4 for sky130hd, signoff 140 for ASAP7 and 5 for sky130hd. On two cores (``taskset -c 2,3``, beside the two-core CI run of a71c6ef and the CI run of 681bbde on the other cores for 23 of its first 36 minutes) the release build of commit a71c6ef took 4,172 s (69.5 minutes) from an empty build folder on 2026-12-22, against 70.0 minutes for a7b3d81: ASAP7 TT 837 s, FF 1,025 and SS 1,199 beside the extraction (3 s) and sky130hd TT 816, FF 813 and SS 1,290, effort 16, 17, 17 and 7, then check-effort 15 and 4, check-pincap 19, 19, 18 and 7, path 26, 24 and 13 for ASAP7 and 15 for sky130hd, signoff 127 for ASAP7 and 6 for sky130hd. Its nine ASAP7 release libraries and its sky130hd TT library were byte-equal to those of the eight-core build of 5b21cdd.

Second kit at FF and SS
~~~~~~~~~~~~~~~~~~~~~~~

Commit 86c44c3 runs sky130hd at TT, FF and SS, one corner after another in its own build folder, beside ASAP7's FF and SS once ASAP7's TT has ended. The sky130hd corners now set the length of both builds: each of ``a22oi_1`` and ``maj3_1`` is one ngspice process, and SS has the longest transients of any corner.

The clean-clone ``.ci/run`` of commit a7b3d81, whose package and configuration are those of 86c44c3, was green in 1,411 s (23 min 31 s) under ``taskset -c 0,1`` and in 899 s (14 min 59 s) under ``taskset -c 2-7``, the two started together on 2026-12-22 with an empty HOME beside a copy of ``shared/``. Both passed 1,039 tests with 11 expected failures, and both signoff runs were OPEN on pending rows only, with faults 3 of 3 on ASAP7. The two-core time is within the 60 minutes of the budget.

.. list-table:: Steps of ``make test`` of commit a7b3d81, wall seconds
   :header-rows: 1

   * - Step
     - 6 cores (``taskset -c 2-7``)
     - 2 cores (``taskset -c 0,1``)
   * - ``exgp run --sample`` ASAP7 TT
     - 143
     - 263
   * - ASAP7 FF and SS, beside the extraction (2 s) and sky130hd TT, FF and SS
     - 133 and 134
     - 301 and 326
   * - sky130hd TT, FF and SS
     - 107, 142 and 243
     - 248, 238 and 361
   * - ``exgp effort`` and ``exgp check-effort``, ASAP7 and sky130hd
     - 8 and 8, 4 and 4
     - 9 and 9, 5 and 3
   * - ``exgp check-pincap``, ASAP7 TT, FF and SS, sky130hd TT
     - 8, 11, 10 and 4
     - 10, 10, 9 and 4
   * - ``exgp path``, ASAP7 (carry_20ps, carry_80ps) and sky130hd (``sky130hd_chain``)
     - 10 and 4
     - 9 and 4
   * - ``signoff run signoff/asap7-ci.toml`` beside pytest
     - 55 beside 139
     - 67 beside 170
   * - ``signoff run signoff/sky130hd-ci.toml``
     - 4
     - 4
   * - whole ``.ci/run``, with the virtual environment and the reports
     - 899
     - 1,411

On two cores ngspice took 414, 294 and 300 CPU seconds for the ASAP7 sample at TT, FF and SS and 193, 200 and 402 for the sky130hd sample, 1,803 in all; on six cores 430, 274, 380, 178, 237 and 430. The sky130hd sample at FF and SS adds 602 CPU seconds on two cores, and its three corners (847 s) run past ASAP7's SS by 222 s. ``exgp study-models`` is a development step and not part of CI; on 2026-12-22 it took 158 and 193 ngspice CPU seconds at FF, on the kit's and on the other model set, and 717 and 719 at SS, where ``maj3_1`` is one process.

The release build of commit 86c44c3 (``make lib``, then ``make release-check``) ran on all 8 cores from an empty build folder on 2026-12-22 in 35.8 minutes, against 16.2 minutes for 3664dd0 with sky130hd at TT alone: ASAP7 TT 312 s, FF 311 and SS 279 beside the extraction (2 s) and sky130hd TT 452, FF 342 and SS 752, effort 14 and 7, then check-effort 13 and 4, check-pincap 14, 16, 15 and 6, path 14 and 15, signoff 124 for ASAP7 (faults 3 of 3) and 7 for sky130hd. ngspice took 947, 821 and 1,510 CPU seconds for sky130hd at TT, FF and SS. Its two release libraries were byte-equal to the committed ones. On two cores (``taskset -c 2,3``, alone on the machine after the two CI runs above) the release build of commit a7b3d81, whose package and configuration are those of 86c44c3, took 70.0 minutes from an empty build folder: ``make lib`` 3,934 s (ASAP7 TT 807 s, FF 1,130 and SS 1,098 beside the extraction, 4 s, and sky130hd TT 945, FF 903 and SS 1,214, then effort 17 and 8) and ``make release-check`` 288 s (check-effort 15 and 5, check-pincap 20, 20, 19 and 7, path 15 and 16, signoff 138 for ASAP7 and 7 for sky130hd). Its two release libraries and its sky130hd FF library were byte-equal to those of the eight-core build. The release build has no time budget of its own; on two cores the sky130hd corners, 3,066 s one after another, now set its length.

CI on a fixed sample
~~~~~~~~~~~~~~~~~~~~

Commit 21a61fb, before sky130hd's FF and SS. ``make test`` characterises the CI sample of each kit (``[sample]`` of ``configs/<kit>.toml``) at every built corner: ASAP7 INVx2, NAND3xp33, NOR2x1, XOR2xp5 and MAJIxp5 of R and INVx2 and XOR2xp5 of L and SL at TT, FF and SS (BUFx2_R and DFFHQNx1_R are not built yet), and sky130hd ``inv_2``, ``nand3_1``, ``nor2_1`` and ``xor2_1`` at TT (``buf_2`` and ``dfxtp_1`` are not built yet). Every gate, acceptance sweep and check of a sample cell is the release build's.

The clean-clone ``.ci/run`` of commit 21a61fb (a clone beside a copy of ``shared/``, empty HOME) was green in 745 s (12 min 25 s) on all 8 cores of this machine on 2026-12-22, with nothing else running, and in 1,106 s (18 min 26 s) under ``taskset -c 0,1`` right after it, while the two-core release build below ran on cores 2 and 3. The two-core time is within the 60 minutes of the budget, and the steps that cost most are the sample's runs at ASAP7's TT and FF (5 minutes each) and pytest beside signoff (3 min 18 s):

.. list-table:: Steps of ``make test``, wall seconds
   :header-rows: 1

   * - Step
     - 8 cores
     - 2 cores (``taskset -c 0,1``)
   * - ``exgp run --sample`` ASAP7 TT
     - 183
     - 298
   * - ASAP7 FF, beside the extraction (2 s) and sky130hd TT (131 s)
     - 169
     - 297
   * - ASAP7 SS
     - 105
     - 198
   * - sky130hd TT (beside FF and SS)
     - 131
     - 249
   * - ``exgp effort`` and ``exgp check-effort``
     - 9 and 9
     - 11 and 9
   * - ``exgp check-pincap`` at TT, FF and SS
     - 9, 10 and 8
     - 10, 11 and 9
   * - ``exgp path`` (carry_20ps, carry_80ps)
     - 10
     - 10
   * - ``signoff run signoff/asap7-ci.toml`` beside pytest
     - 60 beside 173
     - 76 beside 198
   * - ``signoff run signoff/sky130hd-ci.toml``
     - 5
     - 4
   * - whole ``.ci/run``, with the virtual environment and the reports
     - 745
     - 1,106

In the eight-core run ngspice took 559 CPU seconds for the sample at ASAP7's TT, 375 at FF, 312 at SS and 238 for sky130hd at TT, 1,484 in all, and in the two-core run 483, 296, 305 and 203, 1,287 in all. The release build of commit 29970dd, whose package and configuration are those of 21a61fb, took 1,342, 993, 1,008 and 828 CPU seconds for the whole configuration at the same corners, 4,171 in all, so the sample costs 36% of the whole configuration's ngspice time. Each figure is the CPU time that its run measured, and the two runs shared the machine differently.

The release build (``make lib``, then ``make release-check``) of commit 29970dd ran on all 8 cores from an empty build folder on 2026-12-22 in 16.8 minutes: ASAP7 TT 265 s, FF 265 and SS 221 beside the extraction (2 s) and sky130hd TT (398 s), effort 17, then check-effort 14, check-pincap 17, 15 and 15, path 14 (five cases), signoff 117 for ASAP7 (faults 3 of 3) and 6 for sky130hd. The same build of commit 701a894, started 19 minutes before it on the same machine, took 15.7 minutes. On two cores (``taskset -c 2,3``, beside the two CI runs of 21a61fb on the other cores) the release build of commit 21a61fb took 46 min 2 s from an empty build folder: ``make lib`` 2,493 s (ASAP7 TT 831 s, FF 982 and SS 618 beside the extraction, 5 s, and sky130hd TT, 848 s, then effort 18 s) and ``make release-check`` 269 s (check-effort 16 s, check-pincap 23, 22 and 21, path 18, signoff 132 for ASAP7 and 8 for sky130hd). Its two release libraries were byte-equal to those of the eight-core build of 29970dd. Its report named the machine's 8 cores in place of the 2 it ran on, which commit a52174f mends. The release build of a52174f took 17.4 minutes on all 8 cores from an empty build folder (ASAP7 TT 290 s, FF 275, SS 223, sky130hd TT 408, signoff 122 for ASAP7). That of 3664dd0, whose report is ``reports/release.md``, took 16.2 minutes (ASAP7 TT 256 s, FF 252, SS 222, sky130hd TT 380, signoff 109 for ASAP7). The release libraries of 29970dd, 21a61fb, a52174f and 3664dd0 are byte-equal.

Release 2
---------

Sampling chosen by the surrogate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``exgp study --sampling`` is a development step and not part of CI. On 2026-12-21 it ran on the code of commit 73a3bb3 at ASAP7's TT, FF and SS and sky130hd's TT, the four at once, on 8 cores and then on 6 once the two-core CI run below took two, reading the development sets of the bias study from the cache. The TT study took 92 minutes of wall time and 136 CPU minutes (user and system time of the command with its processes), FF 97 and 146, SS 94 and 135, and sky130hd 32 and 39. Nearly all of it was fitting: the development points and the loop's points came from the cache, where earlier runs of the same loops, stopped before they ended, had put them, and only 48 points (46 CPU s) were run again at SS. Each study fits every arc state once per score in every round of the loop and once for each distinct stop over the thresholds, and runs the process of the gate on the fixed plan.

The loop's cost against the fixed plan is in ``reports/sampling.md`` per kit, corner and flavour: the ngspice CPU of the points each candidate keeps and the CPU of its round fits. The round fits of one arc state with ``checked`` at 0.2, which runs nearly to the count limit, took 2.5 to 8.6 CPU seconds at ASAP7's corners and 2.9 to 5.2 on sky130hd, against 0.20 to 0.78 CPU seconds for the two transients of one point on the ASAP7 cells and 0.25 to 1.09 on sky130hd, so the loop saves CPU only where it stops several rounds before the count limit. No candidate saved CPU at the fixed plan's misses, so every corner keeps the fixed plan, and CI runs the same points as before this step.

The clean-clone CI run of commit 73a3bb3, which holds the loop and the configuration that keeps the fixed plan at every corner, ran under ``taskset -c 0,1`` with an empty HOME on 2026-12-21, beside the four studies above on the other six cores (and for about 25 minutes a second CI run there, stopped before it ended). It was green in 6,007 s (100 min 7 s): ASAP7 at TT 1,609 s, FF 2,341 and SS 1,335, the extraction 7 s and sky130hd at TT 1,727 beside FF and SS, effort 45, check-effort 39, check-pincap 52, 50 and 35, path 29, signoff 272 for ASAP7 (SIGNOFF OPEN, faults 3 of 3) beside pytest 337 (871 passed, 7 xfailed), and signoff 15 for sky130hd (SIGNOFF OPEN). That is over the hour of the budget: the architecture asked this step to bring the two-core time within 60 minutes with ASAP7 at three corners and sky130hd at TT, and the loop saves nothing, so the budget is missed by 40 minutes, most of it ASAP7's three corners (88 minutes) with sky130hd at TT beside them. It runs the same points as the run of e596702 (109 min 45 s); the difference of about 10 minutes comes from how the machine was shared in the two runs, not from the code. The commits after 73a3bb3 change the documents, the reports and the studies' code (the study's report, the reading of a study's priors), add tests of a few seconds, and drop an unused parameter of ``process``; the run's points and models are those of 73a3bb3, and the two-core time of those commits was not measured again. The clean-clone run of the final commit on all 8 cores came after this file was written, so its figures are in the closing note of the issue and not here.

Choices on half the cells
~~~~~~~~~~~~~~~~~~~~~~~~~

The studies are development steps and not part of CI. On 2026-12-21 they ran again with their development sets split by cell (``doc/method.rst``), several at once on the 8 cores, so their CPU seconds per point are higher than those of a run alone. They count each point as first simulated, a point read from the cache at its first cost.

.. list-table:: ngspice CPU seconds of the studies' development sets against a direct 7 by 7 sweep of the same arc states at the same mean cost per point
   :header-rows: 1

   * - Study, kit and corner
     - Development set
     - Direct 7 by 7 sweep
   * - ``study --transfer``, ASAP7 TT (L and SL, 56 arc states, 88 points each)
     - 2,861
     - 1,593
   * - ``study --transfer``, ASAP7 FF (84)
     - 4,004
     - 2,230
   * - ``study --transfer``, ASAP7 SS (84)
     - 5,386
     - 2,999
   * - ``study --bias``, ASAP7 TT (84)
     - 7,461
     - 1,904
   * - ``study --transfer``, ASAP7 FF again, with reference-mode TT priors of L (84)
     - 4,004, all read from the cache
     - 2,230
   * - ``study --bias``, ASAP7 FF (84)
     - 6,596
     - 1,825
   * - ``study --bias``, ASAP7 SS (84)
     - 8,950
     - 2,288
   * - ``study --bias``, sky130hd TT (28)
     - 5,588
     - 973

The bias study's planted biases add no ngspice run: they refit the cached values, two fits for each of 36 bumps per sampled arc state.

L at TT now runs in reference mode, as before the transfer study, which adds 15 fit points to each of its 20 arc states that passed in transfer mode; the acceptance sweep runs on every arc state at TT in both modes, so it adds no holdout point. Commit e596702 makes that change. Its clean-clone CI runs under ``taskset -c 2-7`` and under ``taskset -c 0,1`` were started together on 2026-12-21 with an empty HOME. The six-core run was green in 2,905 s (48 min 25 s): ASAP7 at TT 727 s, FF 791 and SS 663, beside them the extraction 4 s and sky130hd at TT 1,114, then effort 34, check-effort 30, check-pincap 37, 41 and 38, path 37, pytest 328 (826 passed, 7 xfailed) beside signoff 362 for ASAP7 (SIGNOFF OPEN, faults 3 of 3), and signoff 13 for sky130hd (SIGNOFF OPEN). The ngspice CPU seconds were 3,347 at TT (L 1,126, in reference mode now), 2,366 at FF and 2,518 at SS, and 1,969 for sky130hd at TT. The two-core run was green in 6,585 s (109 min 45 s): ASAP7 at TT 2,039 s (1,654 s for commit f7db28b), FF 2,591 and SS 1,150, the extraction 6 and sky130hd at TT 2,235 beside FF and SS, effort 37, check-effort 41, check-pincap 57, 58 and 65, path 39, signoff 344 for ASAP7 (SIGNOFF OPEN, faults 3 of 3) beside pytest 358 (826 passed, 7 xfailed), and signoff 23 for sky130hd (SIGNOFF OPEN). That is over the hour of the budget, as the architecture allows for this step as a listed budget miss until the sampling step.

Second kit at TT
~~~~~~~~~~~~~~~~

Commit f7db28b adds sky130hd at TT, characterised after the three ASAP7 corners. Its clean-clone CI runs under ``taskset -c 2-7`` and under ``taskset -c 0,1``, started together on 2026-12-21 with an empty HOME, were both green, in 3,878 s (64 min 38 s) and 6,868 s (114 min 28 s), with the step times below. Both passed 769 tests with 7 expected failures, and signoff was OPEN for both kits with faults 3 of 3 on ASAP7. The extraction took 3 s and sky130hd at TT 840 s, for 1,867 ngspice CPU seconds. ``a22oi_1`` (12 arc states, 736 CPU s) and ``maj3_1`` (732 CPU s) are each one ngspice process, so they set the step's wall time on any number of cores. The pytest step grew from 152 s to 226 s with the tests of partial runs, the build folder and the second kit.

.. list-table:: Wall time per step, seconds, commit f7db28b
   :header-rows: 1

   * - Step
     - six cores, beside the two-core run
     - two cores, beside the six-core run
   * - ``exgp run`` at TT
     - 963
     - 1,654
   * - ``exgp run`` at FF
     - 581
     - 1,399
   * - ``exgp run`` at SS
     - 607
     - 1,726
   * - ``signoff extract``, sky130hd
     - 3
     - 4
   * - ``exgp run``, sky130hd at TT
     - 840
     - 1,211
   * - ``exgp effort``
     - 43
     - 32
   * - ``exgp check-effort``
     - 36
     - 29
   * - ``exgp check-pincap``
     - 87 (30, 28 and 29 at TT, FF and SS)
     - 114 (33, 35 and 46 at TT, FF and SS)
   * - ``exgp path``
     - 32
     - 44
   * - pytest
     - 226
     - 241
   * - ``signoff run``, ASAP7
     - 319
     - 274
   * - ``signoff run``, sky130hd
     - 12
     - 17
   * - in all
     - 3,878 (64 min 38 s)
     - 6,868 (114 min 28 s)

Commit d97017f runs sky130hd beside ASAP7's FF and SS, once ASAP7's TT has written the priors those corners read, so that the two long single-process cells of sky130hd take cores that ASAP7 leaves free. Its clean-clone CI run on all 8 cores alone on 2026-12-21 was green in 3,026 s (50 min 26 s): TT 1,034 s, FF 579, SS 576, and beside them the extraction 3 and sky130hd at TT 890, which ended before SS; then effort 36, check-effort 37, check-pincap 43, 37 and 27, path 26, pytest 204 (782 passed, 7 xfailed), signoff 287 for ASAP7 (SIGNOFF OPEN, faults 3 of 3) and 13 for sky130hd (SIGNOFF OPEN). The commit after it runs the tests beside ASAP7's signoff, which plants its faults in a copy of the project and its build. The steps are the same in both, and their two-core times were not measured again. On two cores the ngspice work is what it was, so the reordering cannot bring the step below the sum above. The two-core time of 114 minutes is over the hour of the budget, as the architecture allows for this step as a listed budget miss until the sampling step brings it back: ASAP7 at three corners took 80 minutes of it (against 84 min 36 s for the whole run of abeb114), sky130hd at TT 20 minutes, the effort report, the checks, the paths, the tests and signoff 13, and the set-up of the environment the other 2.

The commit before it, 8db8079 (a run of some cells into a full build folder, the lock and the cache digests), took 2,484 s (41 min 24 s) on all 8 cores, with a plan study of sky130hd on two of them: TT 870 s, FF 480, SS 528, effort 24, check-effort 23, check-pincap 28, 30 and 30, path 26, pytest 152 (741 passed, 6 xfailed), signoff 210 (SIGNOFF OPEN, faults 3 of 3).

Gate with bias-ranked points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit abeb114 gates every arc state with two points ranked by the disagreement of the two best models in place of two spread-ranked ones, fits the second model for that, runs nine known transfer misses in reference mode from the start (``[[fallback]]``), checks the pin capacitance of every pin at TT, FF and SS, and times five path cases in two OpenSTA runs each. Its clean-clone CI run under ``taskset -c 0,1``, alone on the machine on 2026-12-20 with an empty HOME, took the step times below. Its pytest step failed on the Ctrl-C test, because the run was started from a shell that ignored SIGINT for background commands and the test's child inherited that (the test now resets it), so make stopped before signoff. signoff was then run in the same build folder under ``taskset -c 0,1``.

.. list-table:: Wall time per step on two cores, seconds
   :header-rows: 1

   * - Step
     - abeb114, two cores alone
     - 8794fc1, two cores beside a six-core run
   * - ``exgp run`` at TT
     - 1,693
     - 1,277
   * - ``exgp run`` at FF
     - 1,173
     - 712
   * - ``exgp run`` at SS
     - 1,522
     - 996
   * - ``exgp effort``
     - 42
     - 46
   * - ``exgp check-effort``
     - 37
     - 45
   * - ``exgp check-pincap``
     - 148 (53, 51 and 44 at TT, FF and SS)
     - 50 (TT only)
   * - ``exgp path``
     - 41
     - 14
   * - pytest
     - 146
     - 73
   * - ``signoff run``
     - 214
     - 279
   * - in all
     - 5,076 (84 min 36 s), of which 4,862 up to pytest in one run and signoff's 214 afterwards
     - 3,566 (59 min 26 s)

Commit cb5efee, which changes the Ctrl-C test and the documents of abeb114, took 2,747 s (45 min 47 s) on all 8 cores alone on the machine, green: TT 923 s, FF 601, SS 511, effort 29, check-effort 32, check-pincap 32, 39 and 39, path 36, pytest 132 (718 passed, 6 xfailed), signoff 266 (SIGNOFF OPEN, faults 3 of 3), with 2,927, 2,244 and 2,363 ngspice CPU s.

The two-core time is over the 60 minutes that the budget sets, by about 25 minutes, and the histograms and the corners table at the end were not timed. The ngspice CPU seconds were 2,860 at TT, 1,908 at FF and 2,471 at SS, against 2,370, 1,552 and 2,000 in the six-core run of 8794fc1. Part of that is the machine. SS runs the same reference plan as then with one cell fewer, and its CPU seconds rose by 24%. INVx2_R took 0.309 CPU s per point in this run, 0.304 in a run of that cell alone on one core the same evening, and 0.270 in a six-core run of commit 3d91ad1 three hours earlier. The rest is new work. At TT the eight ``[[fallback]]`` arc states of L add 15 fit points each and the acceptance points of reference mode. At FF the SL transfer arc states whose worst gate point used more than half of the bound ran the acceptance sweep more often than before (628 CPU s of distinct points for SL, against 301 in 8794fc1), because the bias-ranked points find larger errors. The second model adds about 0.75 CPU s of fitting per arc state, and the pin-capacitance check at three corners about 100 s. The architecture's next step, the surrogate-chosen plan, is where the time must come back inside the hour; this release does not meet the two-core budget.

.. list-table:: Per corner, two-core run of abeb114 (``exgp corners``)
   :header-rows: 1

   * - Corner
     - ngspice CPU s
     - Fit points per arc state
     - Holdout points per arc state
     - signoff kit median
   * - TT
     - 2,860
     - 19.4 (8 to 23)
     - 34.5 (30 to 40)
     - 2.32%
   * - FF
     - 1,908
     - 17.5 (6 to 23)
     - 20.0 (6 to 36)
     - 2.01%
   * - SS
     - 2,471
     - 23.0
     - 16.0 (6 to 39)
     - 2.79%

L at TT passed 20 of its 20 transfer arc states and SL at FF 27 of 27, the others of those flavours being ``[[fallback]]`` entries. ``reports/corners.md`` is still the table of 8794fc1 with its reference-mode run beside it.

The bias study is a development step and not part of CI. Its development sets took 5,047, 5,086 and 5,909 ngspice CPU seconds at TT, FF and SS (``doc/method.rst``), and ``exgp run --dense`` of the R flavour at SS 1,686.

Earlier commits
~~~~~~~~~~~~~~~

``make test`` prints the wall time of each step. The figures below come from ``bash .ci/run`` on clean clones with an empty HOME, two clones started together each time, one under ``taskset -c 2-7`` (six cores) and one under ``taskset -c 0,1`` (two cores). All four runs were green. The rows do not add up to the whole, which also holds the set-up of the environment and the histograms. Commit 8794fc1 takes the transfer per flavour and corner that ``exgp study --transfer`` chose (L at TT from R, SL at FF from TT, every other flavour and corner in reference mode, ``doc/method.rst``); commit 0912930, before it, ran FF and SS in reference mode and tried the release-1 transfer on every L and SL arc state at TT, where all 56 fell back.

.. list-table:: Wall time per step, seconds
   :header-rows: 1

   * - Step
     - 8794fc1, six cores
     - 8794fc1, two cores
     - 0912930, six cores
     - 0912930, two cores
   * - ``exgp run`` at TT
     - 647
     - 1,277
     - 882
     - 1,636
   * - ``exgp run`` at FF
     - 406
     - 712
     - 621
     - 1,029
   * - ``exgp run`` at SS
     - 464
     - 996
     - 581
     - 987
   * - ``exgp effort``
     - 42
     - 46
     - 45
     - 52
   * - ``exgp check-effort``
     - 41
     - 45
     - 44
     - 47
   * - ``exgp check-pincap``
     - 45
     - 50
     - 51
     - 55
   * - ``exgp path``
     - 14
     - 14
     - 12
     - 16
   * - pytest
     - 65
     - 73
     - 73
     - 74
   * - ``signoff run``
     - 219
     - 279
     - 344
     - 324
   * - ``bash .ci/run`` in all
     - 2,014 (33 min 34 s)
     - 3,566 (59 min 26 s)
     - 2,736 (45 min 36 s)
     - 4,295 (71 min 35 s)

The two-core run of 8794fc1 is 34 s inside the hour that the budget sets for the CI machine. The FF and SS steps of the two-core run ran beside the six-core run, which was then in its own SS, signoff and pytest steps.

.. list-table:: ngspice per corner, six-core runs
   :header-rows: 1

   * - Corner
     - CPU seconds, 8794fc1
     - Points, 8794fc1
     - Points read from the cache in the same run, 8794fc1
     - CPU seconds, 0912930
     - Points, 0912930
   * - TT
     - 2,370
     - 10,860
     - 1,478
     - 3,687
     - 14,538
   * - FF
     - 1,552
     - 5,816
     - 6
     - 1,991
     - 6,602
   * - SS
     - 2,000
     - 6,712
     - 6
     - 1,956
     - 6,712

CPU seconds count every point as first simulated, a point read from the cache in the same run again. One ngspice process ran per cell and corner (18 per corner). At TT the L arc states try plan B (8 fit points) and 23 of 28 pass; the five that fell back read the transfer's 8 points from the cache and run 15 new ones. SL at TT runs in reference mode, so no transfer attempt that the study showed to miss is paid for. At FF all 28 SL arc states pass with plan A (6 fit points). FF and SS sweep for acceptance on one arc state of each cell in every flavour and on every transfer arc state whose worst gate point used more than half of the bound; at TT on every arc state.

.. list-table:: ngspice CPU seconds of the distinct points of each flavour, transfer against reference mode
   :header-rows: 1

   * - Corner and flavour
     - Mode in 8794fc1
     - Six-core CI run of 8794fc1
     - Reference-mode run
   * - TT, L
     - transfer, 23 of 28 passed
     - 616
     - 752
   * - TT, R
     - reference
     - 696
     - 766
   * - FF, SL
     - transfer, 28 of 28 passed
     - 301
     - 553
   * - FF, R and L
     - reference
     - 1,250
     - 1,028

The reference-mode run is ``exgp run`` of the same commit at TT, FF and SS with every ``[transfer.choice]`` entry set to ``"reference"``, from an empty cache into its own build folder, under ``taskset -c 2-7`` while the two-core CI run went on (483, 363 and 395 s). The flavours that run in reference mode in both runs show how far the same work differs between two runs on this machine: R at TT by 9%, R and L at FF by 22%, and every flavour at SS by 20 to 24%. Against those yardsticks, the transfer took 10% less than reference mode for L at TT (616/752 over 696/766) and 56% less for SL at FF (301/553 over 1,250/1,028). The per-flavour table of every corner is ``reports/corners.md``.

CPU seconds per point, batch and pipe mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each figure is the CPU time of a cell's final-round fit and holdout runs over its transients, times two, at TT. Batch is the clean-clone CI run of commit 95880cd (one ngspice session per round, 8 cores), and pipe the ``make lib`` run of the work tree that became 0912930 (one process per cell and corner, 8 cores). Both ran beside other jobs on the same machine, and batch counted each session's start-up, pipe only the points. On these runs pipe mode did not lower the CPU time per point. Its figures run from 7% lower to 19% higher, and the two runs' loads were not the same, so the comparison does not separate the two causes. The saving that release 2 needs is the model reading of one session per round, which ASAP7 pays only in small part and sky130hd pays in full (6.8 CPU s per session, design review R2.4).

.. list-table::
   :header-rows: 1

   * - Cell
     - Fit, batch
     - Fit, pipe
     - Holdout, batch
     - Holdout, pipe
   * - AOI22xp5_ASAP7_75t_L
     - 0.569
     - 0.586
     - 0.526
     - 0.535
   * - AOI22xp5_ASAP7_75t_R
     - 0.481
     - 0.530
     - 0.381
     - 0.443
   * - AOI22xp5_ASAP7_75t_SL
     - 0.574
     - 0.577
     - 0.563
     - 0.533
   * - INVx2_ASAP7_75t_L
     - 0.290
     - 0.290
     - 0.232
     - 0.218
   * - INVx2_ASAP7_75t_R
     - 0.260
     - 0.303
     - 0.194
     - 0.214
   * - INVx2_ASAP7_75t_SL
     - 0.278
     - 0.294
     - 0.210
     - 0.222
   * - MAJIxp5_ASAP7_75t_L
     - 0.869
     - 0.869
     - 0.795
     - 0.757
   * - MAJIxp5_ASAP7_75t_R
     - 0.743
     - 0.828
     - 0.634
     - 0.669
   * - MAJIxp5_ASAP7_75t_SL
     - 0.865
     - 0.852
     - 0.852
     - 0.789
   * - NAND3xp33_ASAP7_75t_L
     - 0.490
     - 0.502
     - 0.403
     - 0.427
   * - NAND3xp33_ASAP7_75t_R
     - 0.434
     - 0.479
     - 0.323
     - 0.352
   * - NAND3xp33_ASAP7_75t_SL
     - 0.484
     - 0.497
     - 0.441
     - 0.462
   * - NOR2x1_ASAP7_75t_L
     - 0.510
     - 0.556
     - 0.407
     - 0.435
   * - NOR2x1_ASAP7_75t_R
     - 0.477
     - 0.503
     - 0.359
     - 0.389
   * - NOR2x1_ASAP7_75t_SL
     - 0.518
     - 0.562
     - 0.427
     - 0.455
   * - XOR2xp5_ASAP7_75t_L
     - 0.802
     - 0.826
     - 0.690
     - 0.700
   * - XOR2xp5_ASAP7_75t_R
     - 0.694
     - 0.757
     - 0.508
     - 0.605
   * - XOR2xp5_ASAP7_75t_SL
     - 0.801
     - 0.793
     - 0.676
     - 0.689

Release 1
---------

The figures below come from ``bash .ci/run`` on a clean clone of commit cfcfbeb with an empty HOME, under ``taskset -c 0,1`` (two cores), on 2026-12-20. ``exgp run`` took 39.6 minutes of that run's 45.7, and its ngspice sessions used 4,332 CPU seconds in all. The pin capacitance was then charge over the whole swing, so the loads of the plan differ from release 2's.

Points per arc state, release 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A point is two transients, one for each input edge. A direct sweep of the shipped grid takes 49 points per arc state.

.. list-table::
   :header-rows: 1

   * - Mode
     - Fit points
     - Gate points
     - Fit and gate against 49
   * - Reference (R, and every L and SL arc state after its fallback)
     - 23
     - 6
     - 29, 59%
   * - Transfer (L and SL, first attempt)
     - 6
     - 6
     - 12, 24%
   * - Transfer that missed, then reference
     - 29
     - 12
     - 41, 84%

The acceptance sweep is counted on its own. It adds 12 random points and the centres of the written grid's cells in the last slew and the last load interval, on every arc state and in every mode.

The holdout of a pin and sense is the union of its side states' gate points and one acceptance set, run on every side state. Per arc state it was 34 to 39 points in R (mean 35.9), 31 to 37 in L (mean 33.6) and 31 to 33 in SL (mean 31.8). In this run no L or SL arc state passed its gate in transfer mode, so every one of the 56 took the last row. The sessions outside the final rounds, which are the transfer attempts with the logic, pin-capacitance and FO4 runs, used 1,512 of the 4,332 CPU seconds.

CPU seconds per point, release 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each figure is the CPU time of the cell's ngspice sessions over its transients, times two, in the final round of the cell (reference mode for all 18 cells).

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc states
     - Fit points per arc state
     - Holdout points per arc state
     - Fit CPU s per point
     - Holdout CPU s per point
     - Worst gate share
   * - AOI22xp5_ASAP7_75t_L
     - 12
     - 23
     - 33 to 36
     - 0.562
     - 0.547
     - 0.652
   * - AOI22xp5_ASAP7_75t_R
     - 12
     - 23
     - 35 to 39
     - 0.579
     - 0.501
     - 0.558
   * - AOI22xp5_ASAP7_75t_SL
     - 12
     - 23
     - 32 to 33
     - 0.579
     - 0.568
     - 0.611
   * - INVx2_ASAP7_75t_L
     - 1
     - 23
     - 33
     - 0.336
     - 0.223
     - 0.616
   * - INVx2_ASAP7_75t_R
     - 1
     - 23
     - 35
     - 0.212
     - 0.176
     - 0.401
   * - INVx2_ASAP7_75t_SL
     - 1
     - 23
     - 33
     - 0.340
     - 0.226
     - 0.427
   * - MAJIxp5_ASAP7_75t_L
     - 6
     - 23
     - 33 to 37
     - 0.826
     - 0.794
     - 0.800
   * - MAJIxp5_ASAP7_75t_R
     - 6
     - 23
     - 36 to 38
     - 0.891
     - 0.710
     - 0.674
   * - MAJIxp5_ASAP7_75t_SL
     - 6
     - 23
     - 31
     - 0.780
     - 0.897
     - 0.803
   * - NAND3xp33_ASAP7_75t_L
     - 3
     - 23
     - 34
     - 0.460
     - 0.391
     - 0.620
   * - NAND3xp33_ASAP7_75t_R
     - 3
     - 23
     - 35
     - 0.395
     - 0.333
     - 0.478
   * - NAND3xp33_ASAP7_75t_SL
     - 3
     - 23
     - 31
     - 0.458
     - 0.428
     - 0.479
   * - NOR2x1_ASAP7_75t_L
     - 2
     - 23
     - 34
     - 0.544
     - 0.419
     - 0.692
   * - NOR2x1_ASAP7_75t_R
     - 2
     - 23
     - 34
     - 0.401
     - 0.342
     - 0.495
   * - NOR2x1_ASAP7_75t_SL
     - 2
     - 23
     - 33
     - 0.545
     - 0.451
     - 0.478
   * - XOR2xp5_ASAP7_75t_L
     - 4
     - 23
     - 31
     - 0.754
     - 0.644
     - 0.754
   * - XOR2xp5_ASAP7_75t_R
     - 4
     - 23
     - 34
     - 0.883
     - 0.572
     - 0.608
   * - XOR2xp5_ASAP7_75t_SL
     - 4
     - 23
     - 31
     - 0.696
     - 0.656
     - 0.667

Windows and steps
~~~~~~~~~~~~~~~~~

The windows and steps were not shortened. A comparison with a finer step at four points per cell in all three flavours moved 31 of 288 values by more than 0.1% when the window was cut from 2.5 to 2.0 transition estimates and the step from a 40th to a 25th of the edge (``doc/method.rst``).

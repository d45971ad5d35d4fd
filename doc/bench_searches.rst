Searches of the benches
=======================

The benches of the threshold comparator find the trip point and the common-mode range by searches inside one ngspice run. On SKY130 sign-off runs ngspice under its HSPICE compatibility, where every point of a DC sweep is solved as a fresh operating point. A point then costs about 5 ms, while the kit's models load in 0.4 s, so the count of points sets the cost of a run. Both searches were made cheaper in the same way, by narrowing in on the edge instead of stepping over it, and their figures stay within the resolution that the benches had before.

Trip point
----------

The offset, supply, delay and supply-shift benches find the input difference ``vdiff`` (``inp`` less ``inn``) at which ``out`` crosses half the supply, on its rising edge (either edge in the supply bench). A sweep from -100 mV to +100 mV in 10 mV steps finds the step that holds the crossing. Three more sweeps follow, each a decade finer, and each spans the step found before with one finer step to spare below it and two above, because the last point of a sweep can be lost to the rounding of its point count. The crossing is then known to 10 uV after 63 points. The benches used to sweep the same 200 mV in 1 mV steps and then 2 mV either side of the crossing in 10 uV steps, 602 points. The supply bench still sweeps 2 mV either side of the trip point in 10 uV steps for its peak current, as the supply row describes.

The search assumes that ``out`` crosses half the supply only once on the searched edge within 100 mV of ``inn``. Two crossings inside one 10 mV step, a rise and a fall, would go unseen where the 1 mV sweep could have found them.

Each run folder that sign-off left in ``make test`` at commit ``abca0ab`` (on two cores) was run again with ngspice and sign-off's own start-up file by ``designs/threshold_comparator/studies/rerun_benches.py``, once with the deck that sign-off had written and once with the new bench in its place. The table gives the largest difference of each figure over the runs, and the time that ngspice took for all of them, with one run at a time on each of four cores. The trip points differ by at most 0.0044 mV, less than the 10 uV step of both searches, because the two searches interpolate the crossing between different points of the sweep. On SG13G2, which runs without the HSPICE compatibility, the saving is small, and the delay bench's transients take most of its time.

.. list-table::
   :header-rows: 1

   * - Kit
     - Bench
     - Runs
     - Largest difference
     - Old time (s)
     - New time (s)
   * - SKY130
     - offset
     - 209
     - ``vos_mv`` 0.0036 mV
     - 907
     - 177
   * - SKY130
     - supply
     - 9
     - ``idd_ua`` 0.0005 uA (the peak), the output levels none
     - 34
     - 26
   * - SKY130
     - delay
     - 27
     - ``tpd_us`` 0.0004 us, ``tpd_small_us`` 0.0022 us
     - 149
     - 77
   * - SKY130
     - supply_shift
     - 9
     - ``trip_shift_mv`` 0.0038 mV
     - 99
     - 15
   * - SG13G2
     - offset
     - 209
     - ``vos_mv`` 0.0043 mV
     - 178
     - 138
   * - SG13G2
     - supply
     - 9
     - ``idd_ua`` 0.0001 uA (the peak), the output levels none
     - 9
     - 11
   * - SG13G2
     - delay
     - 27
     - ``tpd_us`` 0.0003 us, ``tpd_small_us`` 0.0026 us
     - 105
     - 100
   * - SG13G2
     - supply_shift
     - 9
     - ``trip_shift_mv`` 0.0017 mV
     - 16
     - 12

Common-mode range
-----------------

The common-mode bench gives the lowest and highest common mode at which the comparator still works (``vcm_min_v`` and ``vcm_max_v``). It first probes the comparator with ``inn`` at VDD/3, which gives the reference trip point and the supply current there. A probe at another common mode works when ``out`` swings from below 10 percent to above 90 percent of VDD between -100 mV and +100 mV of input, the trip point lies within 5 mV of the reference, and the supply current at the trip point lies within 10 percent of the reference's. The common modes lie on a grid of 10 mV, with 180 steps on SKY130 and 120 on SG13G2. Each end of the range is found by bisection on the grid index. Below VDD/3 we start with VDD/3 as the last index known to work and index -1, one past the end of the grid, as the first known to fail. We probe the index halfway between them and move one of the two to it, until the two are neighbours. The same is then done above VDD/3, with the failing index one past VDD. An end is reported as VDD/3 when its neighbouring grid point already fails, and as 0 V or VDD when the last grid point works.

The bench used to walk the grid, one probe a grid point from VDD/3 outward, and stopped each way at the first point that failed. Each probe runs two operating points and three or four DC sweeps, and under the HSPICE compatibility that sign-off sets, every point of a sweep is solved as a fresh operating point. The walk took between 84 and 159 probes at the corners below, and a run took up to 57 s. The bisection needs at most 6 probes below VDD/3 and 7 above it, so a run takes 12 to 14 probes and 3 to 10 s. At SKY130 tt, ngspice alone took 44.4 s for the walk and 5.3 s for the bisection, so about 1 s of each command is sign-off's own work.

The bisection assumes that the working common modes form one interval around VDD/3, with one edge on each side. A failing island inside a working range can be stepped over, so the bench would report the outer edge where the walk stopped at the island. Where the range is one interval, both methods give the same grid point, and their resolution is one grid step. The bisection also probes common modes far past an edge, where the trip point can lie outside the 6 mV that the probe sweeps about the reference. The ``trip`` measure then fails, which counts as a failed probe, and it is listed in the bench's ``may_fail``. The stand-in comparators of the bench tests check both ends, the grid ends, the VDD/3 convention and a block that never switches.

The walk against the bisection
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Both decks were run on the extracted layout of each kit at the nine corners of its limits file. The new deck ran through ``signoff sim signoff/threshold_comparator_KIT.toml common_mode --corner CORNER``. The walk is the deck as committed before the change (commit ``abca0ab``, with the earlier trip search), which ran through a copy of the configuration under ``build/`` whose common-mode bench names a copy of that deck. The commands ran one after another under ``taskset -c 4-7`` after ``make kits``, and the times are the wall-clock time of the whole command. The figures of the two decks are equal at every corner. Over the nine corners the walk took 368 s on SKY130 and 309 s on SG13G2, and the bisection 52 s on each. The probe has since taken the trip search's narrowing, whose finer sweeps reach two steps above the step found where they reached one, because a sweep's last point can be lost to rounding. Rerun on the common-mode run folders that sign-off left in ``make test`` at commit ``2d758f9``, it gave the same ends at all nine corners of both kits, and the offset bench the same trip points in all 41 tt runs of each kit.

.. list-table:: SKY130
   :header-rows: 1

   * - Corner
     - Walk min (V)
     - Walk max (V)
     - Bisection min (V)
     - Bisection max (V)
     - Walk time (s)
     - Bisection time (s)
   * - tt
     - 0
     - 1.40
     - 0
     - 1.40
     - 45.0
     - 6.6
   * - ss_cold
     - 0
     - 1.15
     - 0
     - 1.15
     - 40.2
     - 8.5
   * - ss_hot
     - 0.12
     - 1.58
     - 0.12
     - 1.58
     - 39.1
     - 4.9
   * - ff_cold
     - 0
     - 1.28
     - 0
     - 1.28
     - 35.9
     - 5.5
   * - ff_hot
     - 0.19
     - 1.75
     - 0.19
     - 1.75
     - 53.5
     - 6.1
   * - sf_cold
     - 0
     - 1.13
     - 0
     - 1.13
     - 30.9
     - 5.2
   * - sf_hot
     - 0.05
     - 1.59
     - 0.05
     - 1.59
     - 48.5
     - 5.2
   * - fs_cold
     - 0
     - 1.27
     - 0
     - 1.27
     - 36.7
     - 5.0
   * - fs_hot
     - 0.26
     - 1.72
     - 0.26
     - 1.72
     - 38.1
     - 4.9

.. list-table:: SG13G2
   :header-rows: 1

   * - Corner
     - Walk min (V)
     - Walk max (V)
     - Bisection min (V)
     - Bisection max (V)
     - Walk time (s)
     - Bisection time (s)
   * - tt
     - 0
     - 0.93
     - 0
     - 0.93
     - 17.4
     - 4.6
   * - ss_cold
     - 0
     - 0.82
     - 0
     - 0.82
     - 40.2
     - 6.7
   * - ss_hot
     - 0.04
     - 1.01
     - 0.04
     - 1.01
     - 14.6
     - 2.8
   * - ff_cold
     - 0
     - 0.92
     - 0
     - 0.92
     - 57.0
     - 9.4
   * - ff_hot
     - 0.09
     - 1.11
     - 0.09
     - 1.11
     - 21.6
     - 3.1
   * - sf_cold
     - 0
     - 0.89
     - 0
     - 0.89
     - 56.6
     - 9.6
   * - sf_hot
     - 0.10
     - 1.08
     - 0.10
     - 1.08
     - 23.6
     - 3.3
   * - fs_cold
     - 0
     - 0.85
     - 0
     - 0.85
     - 53.9
     - 9.1
   * - fs_hot
     - 0.02
     - 1.03
     - 0.02
     - 1.03
     - 24.0
     - 3.8

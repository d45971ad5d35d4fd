Sizing of the threshold comparator on SKY130
============================================

These sizes were chosen by ``bin/asaro-match size --kit sky130`` from the coefficient table ``results/matching/sky130.csv`` and the gm/ID tables of ``make gmid``. The tool walked 16512 pair and mirror combinations, each with 5 bias units, and 40 of them met the offset target of 1.6 mV at every Monte Carlo corner with at least 10 percent predicted margin on every binding row. Of those it took the smallest footprint, after keeping 20 percent on each row where any sizing still could.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
     - Finger W (um)
     - Rows
   * - ``MB``
     - 4
     - 4
     - 1
     - 4
     - 1
   * - ``MP``
     - 384
     - 0.18
     - 24
     - 16
     - 2
   * - ``MN``
     - 20
     - 2
     - 4
     - 5
     - 1
   * - ``MN4``
     - 0.5
     - 1
     - 1
     - 0.5
     - 1
   * - ``MP4``
     - 1
     - 1
     - 1
     - 1
     - 1

The current sources are built of the unit ``MB``: ``MT`` has 4 units, ``MP3`` 2 and ``ML`` 1. ``MN3`` takes the mirror's sizes.

Predicted rows
--------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Predicted
     - Corner
     - Margin
   * - offset sigma
     - at most 2.0 mV
     - 1.555 mV
     - ff_cold
     - 22.3 %
   * - delay, extracted (model x 1.114)
     - at most 5.0 us
     - 4.17 us
     - sf_cold
     - 16.6 %
   * - bottom of the common-mode range
     - at most 0.3 V
     - 0.261 V
     - fs_hot
     - 12.9 %
   * - top of the common-mode range
     - at least 0.9 V
     - 1.088 V
     - sf_cold
     - 20.9 %
   * - top of the range at VDD - 10 percent
     - at least 0.9 V
     - 0.908 V
     - sf_cold
     - 0.9 %
   * - supply current, peak at the trip point
     - at most 1.0 uA
     - 0.80 uA
     - every corner
     - 20.0 %
   * - area (footprint)
     - at most 3000 um2
     - 1403 um2
     - 
     - 53.2 %

The margin is the distance to the limit as a fraction of the limit. Every binding row must keep 10 percent, and the top of the range at VDD - 10 percent must hold. The constraint with the least slack is ``common_mode_high_low_supply``, and the offset target keeps 2.8 percent of slack (1.555 mV against 1.6 mV).
No sizing that meets the target keeps 20 percent on delay, common_mode_low.

With the tail doubled the output-high current is 1.10 uA, above the 1.0 uA row, so the planted tail fault still breaks it.

Offset at the Monte Carlo corners
---------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - pair gm/ID (1/V)
     - mirror gm/ID (1/V)
     - gm_n/gm_p
     - sigma (mV)
   * - tt
     - 21.31
     - 24.23
     - 1.137
     - 1.300
   * - ss_cold
     - 21.08
     - 30.49
     - 1.447
     - 1.468
   * - ss_hot
     - 19.91
     - 18.36
     - 0.922
     - 1.196
   * - ff_cold
     - 19.13
     - 30.54
     - 1.596
     - 1.555
   * - ff_hot
     - 18.74
     - 18.38
     - 0.981
     - 1.222

The model adds the pair's threshold term, the mirror's threshold term scaled by gm_n/gm_p, and the current-factor terms over the pair's gm/ID, with pair-difference coefficients taken at the fitted temperature nearest to each corner. At 25 C, A_VT of sky130_fd_pr__pfet_01v8 is 8.067, A_beta of sky130_fd_pr__pfet_01v8 is not modelled and adds no term, A_VT of sky130_fd_pr__nfet_01v8 is 4.814, A_beta of sky130_fd_pr__nfet_01v8 is not modelled and adds no term.

Range and delay at every corner
-------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - pair VSG (V)
     - mirror VGS (V)
     - bottom (V)
     - top (V)
     - top at 0.9 VDD (V)
     - delay, schematic (us)
   * - tt
     - 0.370
     - 0.452
     - 0.018
     - 1.349
     - 1.169
     - 2.89
   * - ss_cold
     - 0.621
     - 0.543
     - -0.144
     - 1.115
     - 0.935
     - 3.41
   * - ss_hot
     - 0.188
     - 0.361
     - 0.106
     - 1.512
     - 1.332
     - 2.77
   * - ff_cold
     - 0.525
     - 0.511
     - -0.088
     - 1.211
     - 1.031
     - 3.37
   * - ff_hot
     - 0.025
     - 0.328
     - 0.232
     - 1.676
     - 1.496
     - 2.32
   * - sf_cold
     - 0.648
     - 0.499
     - -0.219
     - 1.088
     - 0.908
     - 3.75
   * - sf_hot
     - 0.183
     - 0.317
     - 0.065
     - 1.518
     - 1.338
     - 2.95
   * - fs_cold
     - 0.506
     - 0.555
     - -0.022
     - 1.230
     - 1.050
     - 3.08
   * - fs_hot
     - 0.042
     - 0.373
     - 0.261
     - 1.658
     - 1.478
     - 2.17

The bottom of the range is VGS(mirror) + VSD,sat(pair) - VSG(pair) and the top is VDD - VSD,sat(tail unit) - VSG(pair), with VDS,sat = 2/(gm/ID) and never below four thermal voltages. The delay is the worse edge at common modes of 0.3, 0.6, 0.9 V with 20 mV of overdrive into 50 fF.


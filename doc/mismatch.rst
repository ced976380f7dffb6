Mismatch coefficients
=====================

The coefficients below come from arkmatch's own unit-device Monte Carlo on the kit's tt mismatch sections, as described in the README. Each is for a pair of devices, sigma = A / sqrt(W L) with drawn sizes in um, and the interval is 95 %.

Runs:

* **Fit C** is ``make fit``, the size that CI runs and that ``mismatch/pelgrom.toml`` holds: 800 copies of each of 21 geometries, seeds 1001 to 1021. It took 37 s on 8 workers, 3.9 core-minutes.
* **Fit L** is ``make mc-fit``: five runs of 800 copies of each geometry, seeds 2001 to 2105. It took 143 s on 8 workers, 18.4 core-minutes.

.. list-table::
   :header-rows: 1

   * - Device
     - Term
     - Fit C
     - Fit L
     - Kit model card
   * - nfet_g5v0d10v5
     - A_Vt (mV um)
     - 11.54 (11.28 to 11.82)
     - 11.60 (11.49 to 11.73)
     - 11.60
   * - pfet_g5v0d10v5
     - A_Vt (mV um)
     - 17.62 (17.22 to 18.03)
     - 17.20 (17.03 to 17.38)
     - 16.97
   * - cap_mim_m3_1
     - A_C (% um)
     - 0.645 (0.620 to 0.672)
     - 0.644 (0.633 to 0.656)
     - 0.643
   * - nfet_g5v0d10v5
     - A_beta (% um)
     - 0.118 (0.116 to 0.121)
     - 0.119 (0.118 to 0.120)
     - none drawn
   * - pfet_g5v0d10v5
     - A_beta (% um)
     - 0.416 (0.407 to 0.426)
     - 0.407 (0.403 to 0.412)
     - none drawn

The kit's value is read from its model files. For a transistor it is sqrt(2) times ``sw_mm_vth0`` of the device, which the kit divides by sqrt(l w) in um for one device. For the MiM capacitor the kit divides ``sw_mm_cmim`` by the square root of the plate grown by ``sw_cap_mim_dw`` on each side, so its value here is that law fitted on the drawn areas of the three capacitors, as the Monte Carlo is.

The nfet and the MiM capacitor agree with the kit. The pfet's constant-current threshold varies about 1.4 % more than its ``delvto`` term (Fit L), because in the model a threshold shift also moves the pfet's mobility and so its current at 100 nA x W/L. The single-device figures of Fit L are 8.24 and 12.25 mV um, against the kit's 8.2 and 12.0.

The kit draws no mismatch of mobility or beta. The beta mismatch above is what its threshold term does to the peak transconductance, and it does not follow the 1 / sqrt(W L) law: the 1 x 1 um geometries lie about 20 % below the line, outside their intervals. Real silicon adds a beta term that the kit does not model.

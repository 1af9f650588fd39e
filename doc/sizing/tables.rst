.. Written by bottomrail.sizing_study (make sizing); do not edit.

Tail current I_TAIL (mA)
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - value
     - corner
     - EM
     - I_TAIL (mA)
     - swing (mV)
     - rise (ps)
     - notch (mV)
     - self-oscillation (GHz)
     - full-swing limit (GHz)
     - power (mW)
     - efficiency (GHz/mW)
     - V_CB margin (mV)
     - V_CE margin (mV)
   * - 0.4
     - tt
     - pass
     - 0.427
     - 324
     - 26.6
     - 3.2
     - 21.2
     - 19.1
     - 2.56
     - 8.27
     - 77.9
     - 42.6
   * - 0.4
     - slow
     - pass
     - 0.398
     - 285
     - 27.5
     - 0.7
     - 16.6
     - 14.9
     - 2.27
     - 7.31
     - 77.9
     - 42.6
   * - 0.5
     - tt
     - pass
     - 0.528
     - 351
     - 24.7
     - 6.3
     - 25.3
     - 22.8
     - 3.17
     - 7.97
     - 71.4
     - 43.0
   * - 0.5
     - slow
     - pass
     - 0.491
     - 317
     - 26.6
     - 2.2
     - 19.8
     - 17.9
     - 2.80
     - 7.09
     - 71.4
     - 43.0
   * - 0.6
     - tt
     - pass
     - 0.627
     - 363
     - 22.7
     - 9.8
     - 29.0
     - 26.1
     - 3.76
     - 7.70
     - 66.0
     - 43.5
   * - 0.6
     - slow
     - pass
     - 0.581
     - 333
     - 25.2
     - 4.0
     - 22.8
     - 20.5
     - 3.31
     - 6.89
     - 66.0
     - 43.5
   * - 0.7
     - tt
     - pass
     - 0.724
     - 366
     - 20.8
     - 10.9
     - 32.3
     - 29.1
     - 4.35
     - 7.44
     - 61.1
     - 43.9
   * - 0.7
     - slow
     - pass
     - 0.669
     - 338
     - 23.7
     - 5.5
     - 25.5
     - 22.9
     - 3.81
     - 6.68
     - 61.1
     - 43.9
   * - 0.72
     - tt
     - pass
     - 0.743
     - 365
     - 20.4
     - 10.6
     - 32.9
     - 29.6
     - 4.46
     - 7.38
     - 60.2
     - 44.0
   * - 0.72
     - slow
     - pass
     - 0.686
     - 338
     - 23.4
     - 5.7
     - 26.0
     - 23.4
     - 3.91
     - 6.64
     - 60.2
     - 44.0

Swing R_C I_TAIL (mV)
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - value
     - corner
     - EM
     - I_TAIL (mA)
     - swing (mV)
     - rise (ps)
     - notch (mV)
     - self-oscillation (GHz)
     - full-swing limit (GHz)
     - power (mW)
     - efficiency (GHz/mW)
     - V_CB margin (mV)
     - V_CE margin (mV)
   * - 150
     - tt
     - pass
     - 0.724
     - 269
     - 16.7
     - 12.7
     - 38.6
     - 23.2
     - 4.35
     - 8.89
     - 61.1
     - 43.9
   * - 150
     - slow
     - pass
     - 0.669
     - 229
     - 19.2
     - 6.5
     - -
     - 15.5
     - 3.81
     - -
     - 61.1
     - 43.9
   * - 200
     - tt
     - pass
     - 0.724
     - 366
     - 20.8
     - 10.9
     - 32.3
     - 29.1
     - 4.35
     - 7.44
     - 61.1
     - 43.9
   * - 200
     - slow
     - pass
     - 0.669
     - 338
     - 23.7
     - 5.5
     - 25.5
     - 22.9
     - 3.81
     - 6.68
     - 61.1
     - 43.9
   * - 250
     - tt
     - pass
     - 0.724
     - 446
     - 24.4
     - 7.2
     - 27.7
     - 33.3
     - 4.35
     - 6.38
     - -
     - -
   * - 250
     - slow
     - pass
     - 0.669
     - 411
     - 27.1
     - 1.8
     - 22.0
     - 26.4
     - 3.81
     - 5.78
     - -
     - -
   * - 300
     - tt
     - pass
     - 0.724
     - 511
     - 27.2
     - 2.6
     - 24.3
     - 34.0
     - 4.35
     - 5.58
     - -14.9
     - 43.9
   * - 300
     - slow
     - pass
     - 0.669
     - 460
     - 29.3
     - 0.0
     - 19.4
     - 27.2
     - 3.81
     - 5.09
     - -14.9
     - 43.9

Nx of the clock pair
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - value
     - corner
     - EM
     - I_TAIL (mA)
     - swing (mV)
     - rise (ps)
     - notch (mV)
     - self-oscillation (GHz)
     - full-swing limit (GHz)
     - power (mW)
     - efficiency (GHz/mW)
     - V_CB margin (mV)
     - V_CE margin (mV)
   * - 1
     - tt
     - pass
     - 0.724
     - 366
     - 20.8
     - 10.9
     - 32.3
     - 29.1
     - 4.35
     - 7.44
     - 61.1
     - 43.9
   * - 1
     - slow
     - pass
     - 0.669
     - 338
     - 23.7
     - 5.5
     - 25.5
     - 22.9
     - 3.81
     - 6.68
     - 61.1
     - 43.9
   * - 2
     - tt
     - pass
     - 0.725
     - 367
     - 20.0
     - 17.9
     - 32.9
     - 29.6
     - 4.35
     - 7.57
     - 83.0
     - 13.1
   * - 2
     - slow
     - pass
     - 0.669
     - 336
     - 22.4
     - 10.2
     - 25.5
     - 23.0
     - 3.81
     - 6.69
     - 83.0
     - 13.1
   * - 3
     - tt
     - pass
     - 0.725
     - 364
     - 19.4
     - 20.9
     - 33.3
     - 30.0
     - 4.35
     - 7.66
     - 89.9
     - -3.1
   * - 3
     - slow
     - pass
     - 0.669
     - 334
     - 21.8
     - 12.7
     - 25.5
     - 23.0
     - 3.82
     - 6.69
     - 89.9
     - -3.1

Nx of the track pair
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - value
     - corner
     - EM
     - I_TAIL (mA)
     - swing (mV)
     - rise (ps)
     - notch (mV)
     - self-oscillation (GHz)
     - full-swing limit (GHz)
     - power (mW)
     - efficiency (GHz/mW)
     - V_CB margin (mV)
     - V_CE margin (mV)
   * - 1
     - tt
     - pass
     - 0.724
     - 366
     - 20.8
     - 10.9
     - 32.3
     - 29.1
     - 4.35
     - 7.44
     - 61.1
     - 43.9
   * - 1
     - slow
     - pass
     - 0.669
     - 338
     - 23.7
     - 5.5
     - 25.5
     - 22.9
     - 3.81
     - 6.68
     - 61.1
     - 43.9
   * - 2
     - tt
     - pass
     - 0.724
     - 343
     - 26.3
     - 2.1
     - 26.3
     - 23.7
     - 4.35
     - 6.06
     - 61.2
     - 43.7
   * - 2
     - slow
     - pass
     - 0.668
     - 304
     - 28.1
     - 0.0
     - 21.0
     - 16.8
     - 3.81
     - 5.50
     - 61.2
     - 43.7
   * - 3
     - tt
     - pass
     - 0.724
     - 310
     - 29.8
     - 0.0
     - 22.0
     - 17.6
     - 4.35
     - 5.05
     - 61.2
     - 43.6
   * - 3
     - slow
     - pass
     - 0.668
     - 269
     - 31.2
     - 0.0
     - 17.5
     - 14.0
     - 3.81
     - 4.60
     - 61.2
     - 43.6

Nx of the latch pair
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - value
     - corner
     - EM
     - I_TAIL (mA)
     - swing (mV)
     - rise (ps)
     - notch (mV)
     - self-oscillation (GHz)
     - full-swing limit (GHz)
     - power (mW)
     - efficiency (GHz/mW)
     - V_CB margin (mV)
     - V_CE margin (mV)
   * - 1
     - tt
     - pass
     - 0.724
     - 366
     - 20.8
     - 10.9
     - 32.3
     - 29.1
     - 4.35
     - 7.44
     - 61.1
     - 43.9
   * - 1
     - slow
     - pass
     - 0.669
     - 338
     - 23.7
     - 5.5
     - 25.5
     - 22.9
     - 3.81
     - 6.68
     - 61.1
     - 43.9
   * - 2
     - tt
     - pass
     - 0.724
     - 351
     - 24.9
     - 7.9
     - 23.4
     - 23.4
     - 4.35
     - 5.38
     - 61.2
     - 43.7
   * - 2
     - slow
     - pass
     - 0.669
     - 314
     - 27.0
     - 3.2
     - 18.5
     - 18.5
     - 3.81
     - 4.84
     - 61.2
     - 43.7
   * - 3
     - tt
     - pass
     - 0.724
     - 326
     - 27.5
     - 4.5
     - 18.4
     - 18.4
     - 4.35
     - 4.24
     - 61.2
     - 43.6
   * - 3
     - slow
     - pass
     - 0.669
     - 282
     - 28.7
     - 1.5
     - 14.6
     - 14.6
     - 3.81
     - 3.83
     - 61.2
     - 43.6

Chosen point
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - drive
     - point
     - i_tail
     - r_deg
     - r_load
     - nx_tail
     - nx_lower
     - nx_track
     - nx_latch
   * - _1
     - base
     - 0.875
     - 341
     - 285.7
     - 1
     - 1
     - 1
     - 1

The defaults of cml_latch_1 are drive _1.

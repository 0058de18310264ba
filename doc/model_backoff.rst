.. ======================================================================
.. model_backoff.rst    efficiency against back-off, from the model
.. ======================================================================

.. Made by make backoff (measure/model_records.py).

===============================
ermtrack efficiency at back-off
===============================

1. Conditions
=============

The 5 MHz sine envelope's mean and swing are both scaled down from 1.5 V and 0.9 V (0.6 to
2.4 V) in steps of 2 dB, into 50 ohm and 100 pF. Efficiency is taken over four envelope
periods from 2.0 us and corrected for the energy stored in CF, the inductor and the load
capacitor.

Every figure comes from the averaged model (model/etm_avg.va), with the parameters that
the model bench's block step fitted on the blocks at the tt corner
(VIN = 3.3 V), read from build/model_blocks_tt/spec/model/tt/params.json.

2. Results
==========

The results are listed in the following table.

=============  ==============  ===========  ==============
Back-off (dB)  Envelope (V)    Output (mW)  Efficiency (%)
=============  ==============  ===========  ==============
0              0.600 to 2.400  52.84        67.0
2              0.477 to 1.906  33.34        58.5
4              0.379 to 1.514  21.03        48.6
6              0.301 to 1.203  13.27        40.8
8              0.239 to 0.955  8.38         33.2
10             0.190 to 0.759  5.29         26.1
12             0.151 to 0.603  3.34         20.3
=============  ==============  ===========  ==============

.. image:: model_backoff.png


.. ======================================================================
.. model_multitone.rst    multi-tone tracking, from the model
.. ======================================================================

.. Made by make multitone (measure/model_records.py).

==============================
ermtrack multi-tone envelopes
==============================

1. Conditions
=============

Each envelope is a sum of 4 tones between 0.5 and 5 MHz, with
frequencies, amplitudes and phases drawn from the seed, scaled to span exactly 0.6 to 2.4 V
from 1.6 us, into 50 ohm and 100 pF. The tracking error is the rms error after the best delay
within 0 to 10 ns, and efficiency is corrected for stored energy, both over 2.0 to 6.0 us.
The model leaves out the switching ripple, so its tracking error reads low against the
transistors.

Every figure comes from the averaged model (model/etm_avg.va), with the parameters that
the model bench's block step fitted on the blocks at the tt corner
(VIN = 3.3 V), read from build/model_blocks_tt/spec/model/tt/params.json.

2. Results
==========

The results are listed in the following table.

====  ==============  ==========  ==============
Seed  Error (mV rms)  Delay (ns)  Efficiency (%)
====  ==============  ==========  ==============
1     3.4             4.14        67.4
2     3.1             4.19        67.8
3     3.5             4.16        69.4
4     3.2             4.18        68.7
5     3.4             4.16        68.5
6     3.3             4.15        68.8
7     3.2             4.18        68.4
8     3.8             4.13        69.2
====  ==============  ==========  ==============

.. image:: model_multitone.png


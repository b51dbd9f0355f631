Design notes
============

Each entry is a design failure met while the channel was designed, with its cause and
the fix that the schematic now carries.

Charge-sensitive amplifier
--------------------------

Charge stored on the input device's Cgd
   With 15 uA in the cascode branch the fold node had a gain of about 9, which
   multiplied the 0.2 pF Cgd of the input device. The feedback factor halved, the step
   had a slow tail and read 8.6 mV/fC instead of 10. A PMOS cascode (M11) was put on
   the input device, biased from the stacked IB_CSA diode at no extra current, and the
   NMOS cascode was given L = 1 um.

Settling tail through the bias nodes
   The high-impedance node coupled into the PMOS load's gate through its Cgd, and the
   disturbance came back through the cascode and sink biases. The step rose in 65 to
   150 ns and the loop looked overdamped. The load was cut to 20 uA and 320 um, and its
   gate (2 pF) and the cascode gate (1 pF) were bypassed.

Bias noise through the 63:1 sink mirror
   With a bare capacitor on the sink's gate the CSA alone gave 510 e rms, and 258 e with
   a 1 MOhm and 2 pF filter. The gate is now filtered by 2 MOhm of rhigh and about
   18 pF of NMOS gate capacitance (40 us), which leaves 107 e rms for the CSA at tt.

No gain at the top of the swing
   At OUT = 1.9 V and VDD = 3.0 V the open-loop gain fell to 29 dB, because the PMOS
   load was in triode with the first follower. A wider load and a 240 um follower give
   70 dB there at tt (57 dB at ss).

Bias and references
-------------------

Reference filter too short at ff
   With 6 pF the VREF and VREF_SH filters gave 10.3 us at ff and bcs; 6.9 pF gives
   12 us.

Channel plan
------------

Burst saturates the CSA
   At Ik = 0.7 nA the pair can return at most Ik/2, 7 fC in 20 us, while every event of
   the burst brings 15 fC, so CSA_OUT would climb by about 8 fC an event. Cf was raised
   to 100 fF and Ik to about 1.4 nA, with Cd = 1 pF and the replica scaled alike.

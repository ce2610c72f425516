Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.

CTLE tails in triode
--------------------

The first stage had 20 um tails at 0.6 mA, so each tail dropped only about 0.2 V and left saturation. The low tail impedance shunted the degeneration and capped the peaking at 12.7 dB at tt. The tails were widened to 40 um by 0.5 um, with the bias reference scaled to keep the 10:1 mirror ratio.

CTLE stage 2 starved at ss
--------------------------

At 1.14 V with wcs rppd the first stage's output, which is the second stage's input, fell to 0.73 to 0.75 V. The second stage's sources fell to about 0.16 V, its tails left saturation, the DC gain rose 3 dB and the peaking fell to 11.4 dB. The tail current was cut to 0.46 mA and the load drop held near 0.35 V, which gives 13.1 dB at ss with the output common mode at 0.76 V.

Channel loss lumped in too few sections
---------------------------------------

One short lossy ladder with a single T line behind it missed the loss by 2.5 dB. With all the loss in 12 to 20 sections of about 20 ps each, the resistance per section was far above its inductive reactance, the sections were badly mismatched, and fitting the dielectric loss needed a negative shunt capacitance. The loss lumps are now spread along the line between T-line segments that carry the delay.

Channel ripple from equal segments
----------------------------------

Equal-length T segments gave 1.4 to 2.7 dB of ripple near 2 GHz, because the small reflections from the lumps added up where each segment is half a wavelength long. The segment lengths now vary linearly by 50% either way, which keeps the ripple under 0.8 dB up to 5 GHz.

Channel loss flat above 3 GHz
-----------------------------

Skin-effect corners that stopped at 1.78 GHz flattened the loss above 3 GHz, giving 37 dB at 5 GHz where the closed-form line gives 44 dB. The skin corners now reach 15 GHz, with a third dielectric corner at 30 GHz.

Lane measurement window past the last time point
------------------------------------------------

The first eye pass ended its measurement window exactly at the end of the transient, and the coverage check refused the waveform by a rounding margin. Every measurement window now ends 1 ns before the transient does.

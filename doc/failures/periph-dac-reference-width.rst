DAC reference built from narrow units
=====================================

What failed
-----------
The full-rate DAC delivered 37.1 µA instead of 40 µA, while the unspecified
mode 1, range 0 combination gave 40.1 µA from the same iref.

Cause
-----
The DAC reference sink in bias was made of a 1.25 µm quarter unit and a
3.75 µm section, against a 5 µm master unit. At L = 4 µm the narrow devices
carry less current per micron than the master, so the sink ran at 9.2 µA
instead of 10 µA.

Fix
---
Every sink that matters is now built from whole 5 µm units of the master
(W = 5 µm, L = 4 µm, one unit per 5 µA). Only the sections used by the
unspecified mode and range combinations keep narrower devices.

Run
---
An ngspice operating point of bias and dac at tt, 1.8 V, 27 °C, outside
signoff, before and after the change (full-rate DAC 37.1 µA, then 39.6 µA).

Native sharing switches at power-up
===================================

With the native nmos sharing switches in place of the lvt ones, the start-up bench at tt read
1.57 mV against a 2 mV limit, where it had read 0.22 mV.

Cause
-----

A native nmos has a threshold near zero, so with its gate at 0 V it is held off only while both
of its terminals sit well above ground. After the supply ramp the CDAC2 top plates float near
ground until tsmp2 first sets them to vcm at tick 21, while the C_RES pairs are set to vcm by
their resets. From the release of the resets at tick 1 until tick 21 the switches can conduct
between the two and move the charge of C_RES1 set b, which the bench feeds back in the second
amplify phase that the start-up row measures. The node voltages were not traced, but the runs
below, each with one thing changed, point to the switches and to the floating top plates:

.. list-table:: Start-up bench at tt, schematic
   :header-rows: 1

   * - Run
     - settle_error_mv
   * - native switches, every phase line low before the first conversion
     - 1.57
   * - the same with gear replaced by the trapezoidal rule
     - 1.57
   * - the same without the 1 kohm in each phase line
     - 1.81
   * - lvt switches in place of the native ones
     - 0.22
   * - native switches, resets and tsmp2 high from the start of the ramp
     - 0.24

Fix
---

The control now holds tsmp2 high in reset, as it already held the resets and the CDAC2 bottom
plates, so the CDAC2 top plates sit at vcm before any C_RES plate is released. tsmp2 falls in
tick 1 of the first period after reset, in which stage 2 has nothing to share. The start-up bench
drives the resets and tsmp2 high from the start of its ramp, as the control does in reset, and
reads 0.24, 0.24 and 0.09 mV at tt, ss and ff (``signoff sim signoff/rigshape.toml startup``,
schematic).

Design failures
===============

Each failure met while designing a block, with its cause and the fix taken. Runs are schematic
(transistor) runs at tt with no mismatch unless a note says otherwise.

phase_buf and div_buf
---------------------

Duty moved with the input common mode
   Skewed input inverters with cross-coupling gave 48.6 to 53.4% duty as the pair moved from
   0 to 0.4 V up to 0.05 to 0.6 V, because the crossing level followed the inverters' threshold.
   A level-shifter input stage with cross-coupled PMOS held 50.7 to 51.6%.

Delay mismatch sigma of 0.39 ps in the first level shifter
   One 40-fin NMOS alone set each edge (0.27 ps), and the small latch and driver added about
   0.25 ps, against 0.3 ps a phase. 16-fin input PMOS now share every edge and the latch and driver
   are larger, for a sensitivity sum of 0.21 ps.

Duty fell to 48.6% on a 0 to 0.4 V input
   With 21 nm input PMOS, 0.4 V on the gate left them partly on against the input NMOS. A 42 nm
   length on the input and cross-coupled PMOS gave 49.3%, and a 34:26 output stage centred the duty
   (49.6% at worst over the stand-in cases).

.. ---------------------------------------------------------------------------
.. flicker_study.rst  flicker-noise closed forms against the paper
.. ---------------------------------------------------------------------------

==============================
hrm8 flicker-noise study
==============================

1 Method
========

The flicker-noise study (Flicker Noise in Harmonic Rejecting Current
Commutating Passive FET Mixers) gives closed forms for the flicker noise that
the switches and the common-gate buffers of a current-commutating passive
harmonic-rejection mixer bring to its output. llaweave writes them in sympy
(``llaweave/analysis``) and rebuilds each expectation as a sum over single
devices, so that one device's offset has a closed form of its own. This
datasheet sets the paper's figures beside the recomputed ones. The tables are
comparisons, never pass marks.

Every table below was written by the following command, which generates
this whole file, so a change goes into the command and its modules, not into
this file.

.. code-block:: sh

   python3 scripts/flicker_report.py > doc/flicker_study.rst

2 Switch noise
==============

2.1 Switch noise example of section 2
-------------------------------------

N = 12, T_LO S = 4 V, sigma = 100 uV and phi0 = 0: the blocker to signal power ratio at which the switch noise equals the signal, for every blocker harmonic k from 1 to 10.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Paper
     - Ours
     - Difference
   * - blocker to signal for 0 dB SNR, k = 1, (5) exact
     - about 70 dB
     - 72.62 dB
     - +2.62 dB
   * - blocker to signal for 0 dB SNR, k = 1, (5) approximation
     - about 70 dB
     - 72.62 dB
     - +2.62 dB
   * - blocker to signal for 0 dB SNR, k = 1, balanced output, 2 C_1
     - about 70 dB
     - 78.64 dB
     - +8.64 dB
   * - blocker to signal for 0 dB SNR, k = 2, (5) exact
     - about 70 dB
     - 73.21 dB
     - +3.21 dB
   * - blocker to signal for 0 dB SNR, k = 2, (5) approximation
     - about 70 dB
     - 73.21 dB
     - +3.21 dB
   * - blocker to signal for 0 dB SNR, k = 2, balanced output, 2 C_1
     - about 70 dB
     - 79.23 dB
     - +9.23 dB
   * - blocker to signal for 0 dB SNR, k = 3, (5) exact
     - about 70 dB
     - 74.18 dB
     - +4.18 dB
   * - blocker to signal for 0 dB SNR, k = 3, (5) approximation
     - about 70 dB
     - 74.18 dB
     - +4.18 dB
   * - blocker to signal for 0 dB SNR, k = 3, balanced output, 2 C_1
     - about 70 dB
     - 80.20 dB
     - +10.20 dB
   * - blocker to signal for 0 dB SNR, k = 4, (5) exact
     - about 70 dB
     - 75.43 dB
     - +5.43 dB
   * - blocker to signal for 0 dB SNR, k = 4, (5) approximation
     - about 70 dB
     - 75.43 dB
     - +5.43 dB
   * - blocker to signal for 0 dB SNR, k = 4, balanced output, 2 C_1
     - about 70 dB
     - 81.45 dB
     - +11.45 dB
   * - blocker to signal for 0 dB SNR, k = 5, (5) exact
     - about 70 dB
     - 76.65 dB
     - +6.65 dB
   * - blocker to signal for 0 dB SNR, k = 5, (5) approximation
     - about 70 dB
     - 76.64 dB
     - +6.64 dB
   * - blocker to signal for 0 dB SNR, k = 5, balanced output, 2 C_1
     - about 70 dB
     - 82.67 dB
     - +12.67 dB
   * - blocker to signal for 0 dB SNR, k = 6, (5) exact
     - about 70 dB
     - 77.19 dB
     - +7.19 dB
   * - blocker to signal for 0 dB SNR, k = 6, (5) approximation
     - about 70 dB
     - 77.19 dB
     - +7.19 dB
   * - blocker to signal for 0 dB SNR, k = 6, balanced output, 2 C_1
     - about 70 dB
     - 83.21 dB
     - +13.21 dB
   * - blocker to signal for 0 dB SNR, k = 7, (5) exact
     - about 70 dB
     - 76.65 dB
     - +6.65 dB
   * - blocker to signal for 0 dB SNR, k = 7, (5) approximation
     - about 70 dB
     - 76.64 dB
     - +6.64 dB
   * - blocker to signal for 0 dB SNR, k = 7, balanced output, 2 C_1
     - about 70 dB
     - 82.67 dB
     - +12.67 dB
   * - blocker to signal for 0 dB SNR, k = 8, (5) exact
     - about 70 dB
     - 75.43 dB
     - +5.43 dB
   * - blocker to signal for 0 dB SNR, k = 8, (5) approximation
     - about 70 dB
     - 75.43 dB
     - +5.43 dB
   * - blocker to signal for 0 dB SNR, k = 8, balanced output, 2 C_1
     - about 70 dB
     - 81.45 dB
     - +11.45 dB
   * - blocker to signal for 0 dB SNR, k = 9, (5) exact
     - about 70 dB
     - 74.18 dB
     - +4.18 dB
   * - blocker to signal for 0 dB SNR, k = 9, (5) approximation
     - about 70 dB
     - 74.18 dB
     - +4.18 dB
   * - blocker to signal for 0 dB SNR, k = 9, balanced output, 2 C_1
     - about 70 dB
     - 80.20 dB
     - +10.20 dB
   * - blocker to signal for 0 dB SNR, k = 10, (5) exact
     - about 70 dB
     - 73.21 dB
     - +3.21 dB
   * - blocker to signal for 0 dB SNR, k = 10, (5) approximation
     - about 70 dB
     - 73.21 dB
     - +3.21 dB
   * - blocker to signal for 0 dB SNR, k = 10, balanced output, 2 C_1
     - about 70 dB
     - 79.23 dB
     - +9.23 dB

(5) exact takes C_1 = (N / pi) sin(pi / N) = 0.9886, one buffer's effective LO as the paper defines it, with E[C_k^2] of (3).

The balanced output of the same model carries 2 C_1 over the noise of (3), 6.02 dB more than (5) exact.

(5) exact at phi0 = pi / 12 is -0.15 dB from phi0 = 0.

2.2 Equal against scaled switches
---------------------------------

Equal switches, all of the weight-one size, against switches scaled with the weights: (4) over (3), which does not depend on k, from the closed forms and from the per-device sums.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Paper
     - Ours
     - Difference
   * - (4) over (3), N = 4, phi0 = 0
     - about 1 dB lower
     - 0.000 dB (device sums 0.000 dB)
     - +1.00 dB
   * - (4) over (3), N = 4, phi0 = pi/N
     - about 1 dB lower
     - -1.505 dB (device sums -1.505 dB)
     - -0.51 dB
   * - (4) over (3), N = 6, phi0 = 0
     - about 1 dB lower
     - -0.625 dB (device sums -0.625 dB)
     - +0.38 dB
   * - (4) over (3), N = 6, phi0 = pi/N
     - about 1 dB lower
     - -1.249 dB (device sums -1.249 dB)
     - -0.25 dB
   * - (4) over (3), N = 8, phi0 = 0
     - about 1 dB lower
     - -0.817 dB (device sums -0.817 dB)
     - +0.18 dB
   * - (4) over (3), N = 8, phi0 = pi/N
     - about 1 dB lower
     - -1.161 dB (device sums -1.161 dB)
     - -0.16 dB
   * - (4) over (3), N = 10, phi0 = 0
     - about 1 dB lower
     - -0.903 dB (device sums -0.903 dB)
     - +0.10 dB
   * - (4) over (3), N = 10, phi0 = pi/N
     - about 1 dB lower
     - -1.121 dB (device sums -1.121 dB)
     - -0.12 dB
   * - (4) over (3), N = 12, phi0 = 0
     - about 1 dB lower
     - -0.948 dB (device sums -0.948 dB)
     - +0.05 dB
   * - (4) over (3), N = 12, phi0 = pi/N
     - about 1 dB lower
     - -1.099 dB (device sums -1.099 dB)
     - -0.10 dB
   * - (4) over (3), N = 14, phi0 = 0
     - about 1 dB lower
     - -0.975 dB (device sums -0.975 dB)
     - +0.02 dB
   * - (4) over (3), N = 14, phi0 = pi/N
     - about 1 dB lower
     - -1.086 dB (device sums -1.086 dB)
     - -0.09 dB
   * - (4) over (3), N = 16, phi0 = 0
     - about 1 dB lower
     - -0.993 dB (device sums -0.993 dB)
     - +0.01 dB
   * - (4) over (3), N = 16, phi0 = pi/N
     - about 1 dB lower
     - -1.077 dB (device sums -1.077 dB)
     - -0.08 dB
   * - (4) over (3), N = 18, phi0 = 0
     - about 1 dB lower
     - -1.005 dB (device sums -1.005 dB)
     - -0.00 dB
   * - (4) over (3), N = 18, phi0 = pi/N
     - about 1 dB lower
     - -1.071 dB (device sums -1.071 dB)
     - -0.07 dB
   * - (4) over (3), N = 20, phi0 = 0
     - about 1 dB lower
     - -1.013 dB (device sums -1.013 dB)
     - -0.01 dB
   * - (4) over (3), N = 20, phi0 = pi/N
     - about 1 dB lower
     - -1.067 dB (device sums -1.067 dB)
     - -0.07 dB
   * - (4) over (3), N = 22, phi0 = 0
     - about 1 dB lower
     - -1.019 dB (device sums -1.019 dB)
     - -0.02 dB
   * - (4) over (3), N = 22, phi0 = pi/N
     - about 1 dB lower
     - -1.064 dB (device sums -1.064 dB)
     - -0.06 dB
   * - (4) over (3), N = 24, phi0 = 0
     - about 1 dB lower
     - -1.024 dB (device sums -1.024 dB)
     - -0.02 dB
   * - (4) over (3), N = 24, phi0 = pi/N
     - about 1 dB lower
     - -1.062 dB (device sums -1.062 dB)
     - -0.06 dB
   * - (4) over (3), N = 26, phi0 = 0
     - about 1 dB lower
     - -1.028 dB (device sums -1.028 dB)
     - -0.03 dB
   * - (4) over (3), N = 26, phi0 = pi/N
     - about 1 dB lower
     - -1.060 dB (device sums -1.060 dB)
     - -0.06 dB
   * - (4) over (3), N = 28, phi0 = 0
     - about 1 dB lower
     - -1.031 dB (device sums -1.031 dB)
     - -0.03 dB
   * - (4) over (3), N = 28, phi0 = pi/N
     - about 1 dB lower
     - -1.058 dB (device sums -1.058 dB)
     - -0.06 dB
   * - (4) over (3), N = 30, phi0 = 0
     - about 1 dB lower
     - -1.033 dB (device sums -1.033 dB)
     - -0.03 dB
   * - (4) over (3), N = 30, phi0 = pi/N
     - about 1 dB lower
     - -1.057 dB (device sums -1.057 dB)
     - -0.06 dB
   * - (4) over (3), N = 32, phi0 = 0
     - about 1 dB lower
     - -1.035 dB (device sums -1.035 dB)
     - -0.04 dB
   * - (4) over (3), N = 32, phi0 = pi/N
     - about 1 dB lower
     - -1.056 dB (device sums -1.056 dB)
     - -0.06 dB

The ratio is N sin(pi/N) / (4 cos(pi/N - phi0)); it tends to pi / 4 (-1.05 dB) for large N.

2.3 HRM against simple mixer, switch noise
------------------------------------------

The even N up to 32 at which E[C_k^2] of the HRM, (3), is below that of the simple mixer at equal conversion gain: for every blocker harmonic k from 1 to 30, and for k at 1, N/4 and N/2 of every N.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Paper
     - Ours
     - Difference
   * - HRM (3) below simple mixer (16 pi), k = 1
     - N < 10 to 32 depending on k
     - phi0 = 0: N = 4 to 6 (N < 8); phi0 = pi/N: N = 4 to 6 (N < 8)
     - -2 from 10; -2 from 10
   * - HRM (3) below simple mixer (16 pi), k = 2
     - N < 10 to 32 depending on k
     - phi0 = 0: N = 4 to 8 (N < 10); phi0 = pi/N: N = 4 to 8 (N < 10)
     - within 10 to 32; within 10 to 32
   * - HRM (3) below simple mixer (16 pi), k = 3
     - N < 10 to 32 depending on k
     - phi0 = 0: N = 6 to 10 (N < 12); phi0 = pi/N: N = 6 to 10 (N < 12)
     - within 10 to 32; within 10 to 32
   * - HRM (3) below simple mixer (16 pi), k = 4
     - N < 10 to 32 depending on k
     - phi0 = 0: N = 6 to 12 (N < 14); phi0 = pi/N: N = 6 to 12 (N < 14)
     - within 10 to 32; within 10 to 32
   * - HRM (3) below simple mixer (16 pi), k = 5
     - N < 10 to 32 depending on k
     - phi0 = 0: N = 8 to 14 (N < 16); phi0 = pi/N: N = 8 to 14 (N < 16)
     - within 10 to 32; within 10 to 32
   * - HRM (3) below simple mixer (16 pi), k = 6
     - N < 10 to 32 depending on k
     - phi0 = 0: N = 8 to 14 (N < 16); phi0 = pi/N: N = 8 to 14 (N < 16)
     - within 10 to 32; within 10 to 32
   * - HRM (3) below simple mixer (16 pi), k = 7
     - N < 10 to 32 depending on k
     - phi0 = 0: N = 10 to 16 (N < 18); phi0 = pi/N: N = 10 to 16 (N < 18)
     - within 10 to 32; within 10 to 32
   * - HRM (3) below simple mixer (16 pi), k = 8
     - N < 10 to 32 depending on k
     - phi0 = 0: N = 12 to 18; phi0 = pi/N: N = 12 to 18
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 9
     - N < 10 to 32 depending on k
     - phi0 = 0: N = 14 to 18; phi0 = pi/N: N = 14 to 18
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 10
     - N < 10 to 32 depending on k
     - phi0 = 0: N = 18; phi0 = pi/N: N = 18
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 11
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 12
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 13
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 14
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 15
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 16
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 17
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 18
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 19
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 20
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 21
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 22
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 23
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 24
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 25
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 26
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 27
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 28
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 29
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer (16 pi), k = 30
     - N < 10 to 32 depending on k
     - phi0 = 0: no N; phi0 = pi/N: no N
     - no bound of the form N < n; no bound of the form N < n
   * - HRM (3) below simple mixer, (10) as printed, 64, k = 1, phi0 = pi/N
     - N < 10 to 32 depending on k
     - N = 4 to 8 (N < 10)
     - within 10 to 32
   * - HRM (3) below simple mixer, (10) as printed, 64, k = N/4, phi0 = pi/N
     - N < 10 to 32 depending on k
     - N = 4 to 12 (N < 14)
     - within 10 to 32
   * - HRM (3) below simple mixer, (10) as printed, 64, k = N/2, phi0 = pi/N
     - N < 10 to 32 depending on k
     - N = 4 to 24 (N < 26)
     - within 10 to 32
   * - HRM (3) below simple mixer, device sum at 64, odd k silent, k = 1, phi0 = pi/N
     - N < 10 to 32 depending on k
     - no N
     - no bound of the form N < n
   * - HRM (3) below simple mixer, device sum at 64, odd k silent, k = N/4, phi0 = pi/N
     - N < 10 to 32 depending on k
     - N = 8 to 10
     - no bound of the form N < n
   * - HRM (3) below simple mixer, device sum at 64, odd k silent, k = N/2, phi0 = pi/N
     - N < 10 to 32 depending on k
     - N = 4, 8, 12, 16, 20, 24
     - no bound of the form N < n
   * - HRM (3) below simple mixer, g_m scaled, unit switches, 4 pi^2, k = 1, phi0 = pi/N
     - N < 10 to 32 depending on k
     - N = 4 (N < 6)
     - -4 from 10
   * - HRM (3) below simple mixer, g_m scaled, unit switches, 4 pi^2, k = N/4, phi0 = pi/N
     - N < 10 to 32 depending on k
     - N = 4 (N < 6)
     - -4 from 10
   * - HRM (3) below simple mixer, g_m scaled, unit switches, 4 pi^2, k = N/2, phi0 = pi/N
     - N < 10 to 32 depending on k
     - N = 4 to 14 (N < 16)
     - within 10 to 32
   * - HRM (3) below simple mixer, g_m and switches scaled, 16 pi, k = 1, phi0 = pi/N
     - N < 10 to 32 depending on k
     - N = 4 to 6 (N < 8)
     - -2 from 10
   * - HRM (3) below simple mixer, g_m and switches scaled, 16 pi, k = N/4, phi0 = pi/N
     - N < 10 to 32 depending on k
     - N = 4 to 8 (N < 10)
     - within 10 to 32
   * - HRM (3) below simple mixer, g_m and switches scaled, 16 pi, k = N/2, phi0 = pi/N
     - N < 10 to 32 depending on k
     - N = 4 to 18 (N < 20)
     - within 10 to 32
   * - HRM (3) below simple mixer, device sum at 16 pi, odd k silent, k = 1, phi0 = pi/N
     - N < 10 to 32 depending on k
     - no N
     - no bound of the form N < n
   * - HRM (3) below simple mixer, device sum at 16 pi, odd k silent, k = N/4, phi0 = pi/N
     - N < 10 to 32 depending on k
     - N = 8
     - no bound of the form N < n
   * - HRM (3) below simple mixer, device sum at 16 pi, odd k silent, k = N/2, phi0 = pi/N
     - N < 10 to 32 depending on k
     - N = 4, 8, 12, 16
     - no bound of the form N < n

Equal conversion gain makes the signals equal, so the noise powers compare directly. The simple mixer's g_m of (pi/4) g_mmax scales its pulse areas, and E[C_k^2], by (pi/4)^2; its switches scaled as its g_m multiply sigma^2 by 4/pi. Rows per k use both: 16 pi sigma^2 / (T_LO S)^2 against (10)'s 64.

The per-device simple mixer gives (10) exactly at even k and nothing at odd k, where a gate offset only changes the duty cycle; rows per k use (10) at every k, as the paper does.

A fixed k exists from N = k + 2; a large fixed k is near N/2 only for small N, so fixed k never reaches the N/2 bound.

No single simple-mixer level gives both ends of the paper's range at phi0 = pi/N: N < 10 at k = 1 needs a level in (56.6, 72.7], N < 32 at k = N/2 one in (76.5, 81.6], in sigma^2 / (T_LO S)^2.

2.4 hrm8 switch weights against exact sines
-------------------------------------------

hrm8 (N = 8, phi0 = 0, paths 1, 2, 3, 5, 6, 7 of weights 0, 5, 7, 5, 0, 5, 7, 5): transconductor currents and switch widths in the drawn units, gate variance inversely proportional to the units, against (3) and (5) with exact sines.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Paper
     - Ours
     - Difference
   * - hrm8 C_1 of one buffer, weights 5:7:5
     - (N/pi) sin(pi/N) = 0.97450
     - 0.97944
     - +0.044 dB
   * - hrm8 E[C_k^2] (T_LO S / sigma)^2, k = 1, drawn weights, pair output
     - (3) gives 52.284
     - 52.595
     - +0.026 dB
   * - hrm8 E[C_k^2] (T_LO S / sigma)^2, k = 2, drawn weights, pair output
     - (3) gives 38.627
     - 38.857
     - +0.026 dB
   * - hrm8 E[C_k^2] (T_LO S / sigma)^2, k = 3, drawn weights, pair output
     - (3) gives 24.971
     - 25.119
     - +0.026 dB
   * - hrm8 E[C_k^2] (T_LO S / sigma)^2, k = 4, drawn weights, pair output
     - (3) gives 19.314
     - 19.429
     - +0.026 dB
   * - hrm8 E[C_k^2] (T_LO S / sigma)^2, k = 5, drawn weights, pair output
     - (3) gives 24.971
     - 25.119
     - +0.026 dB
   * - hrm8 E[C_k^2] (T_LO S / sigma)^2, k = 6, drawn weights, pair output
     - (3) gives 38.627
     - 38.857
     - +0.026 dB
   * - hrm8 blocker to signal for 0 dB SNR, k = 1, drawn weights against (5) exact with sines
     - not stated (about 70 dB at N = 12)
     - 74.65 dB (sines 74.63 dB)
     - +0.018 dB
   * - hrm8 blocker to signal for 0 dB SNR, k = 2, drawn weights against (5) exact with sines
     - not stated (about 70 dB at N = 12)
     - 75.97 dB (sines 75.95 dB)
     - +0.018 dB
   * - hrm8 blocker to signal for 0 dB SNR, k = 3, drawn weights against (5) exact with sines
     - not stated (about 70 dB at N = 12)
     - 77.86 dB (sines 77.84 dB)
     - +0.018 dB
   * - hrm8 blocker to signal for 0 dB SNR, k = 4, drawn weights against (5) exact with sines
     - not stated (about 70 dB at N = 12)
     - 78.98 dB (sines 78.96 dB)
     - +0.018 dB
   * - hrm8 blocker to signal for 0 dB SNR, k = 5, drawn weights against (5) exact with sines
     - not stated (about 70 dB at N = 12)
     - 77.86 dB (sines 77.84 dB)
     - +0.018 dB
   * - hrm8 blocker to signal for 0 dB SNR, k = 6, drawn weights against (5) exact with sines
     - not stated (about 70 dB at N = 12)
     - 75.97 dB (sines 75.95 dB)
     - +0.018 dB

Currents and sigma are referred to the 7-unit path. The pair output of one core equals the paper's two cores at N = 8.

The SNR rows keep T_LO S = 4 V and sigma = 100 uV of section 2 and the paper's C_1 of one buffer; the balanced output is 6.02 dB higher.

3 Buffer noise
==============

3.1 Buffer noise models against the paper's equations
-----------------------------------------------------

The per-device sums of the models of sections 3.1 and 3.2, set beside the closed forms; difference is ours over the paper.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Paper
     - Ours
     - Difference
   * - Device sum over eq. (7), direct, sine sizes, every even N
     - eq. 7
     - ratio 1 (sympy, exact)
     - +0.00 dB
   * - Device sum over eq. (9), indirect, sine sizes, every even N
     - eq. 9
     - ratio 1 (sympy, exact)
     - +0.00 dB
   * - Simple mixer, direct, coefficient of eq. (11)
     - 57
     - 512/9 = 56.889
     - -0.01 dB
   * - Simple mixer, indirect, coefficient of eq. (12)
     - 32
     - 32
     - +0.00 dB

Balanced mixer, output i(CB_0+) - i(CB_0-); direct: M\_-1, M_0, M_1 of each polarity, indirect: M\_-1 and M_0.

Sine sizes are \|sin(2 pi i / N + phi0)\|; the signed sine sums to zero.

3.2 Approximation 2.2 N^2 of equation (7)
-----------------------------------------

The exact eq. (7) divided by N^2 and its unit, beside the paper's 2.2; difference is the approximation over the exact form.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Paper
     - Ours
     - Difference
   * - eq. (7) / N^2, N = 4, phi0 = 0
     - 2.2
     - 1.3333
     - +2.17 dB
   * - eq. (7) / N^2, N = 4, phi0 = pi/N
     - 2.2
     - 2.6667
     - -0.84 dB
   * - eq. (7) / N^2, N = 6, phi0 = 0
     - 2.2
     - 1.7778
     - +0.93 dB
   * - eq. (7) / N^2, N = 6, phi0 = pi/N
     - 2.2
     - 2.3704
     - -0.32 dB
   * - eq. (7) / N^2, N = 8, phi0 = 0
     - 2.2
     - 1.9428
     - +0.54 dB
   * - eq. (7) / N^2, N = 8, phi0 = pi/N
     - 2.2
     - 2.2761
     - -0.15 dB
   * - eq. (7) / N^2, N = 10, phi0 = 0
     - 2.2
     - 2.0207
     - +0.37 dB
   * - eq. (7) / N^2, N = 10, phi0 = pi/N
     - 2.2
     - 2.2341
     - -0.07 dB
   * - eq. (7) / N^2, N = 12, phi0 = 0
     - 2.2
     - 2.0634
     - +0.28 dB
   * - eq. (7) / N^2, N = 12, phi0 = pi/N
     - 2.2
     - 2.2116
     - -0.02 dB
   * - eq. (7) / N^2, N = 14, phi0 = 0
     - 2.2
     - 2.0893
     - +0.22 dB
   * - eq. (7) / N^2, N = 14, phi0 = pi/N
     - 2.2
     - 2.1982
     - +0.00 dB
   * - eq. (7) / N^2, N = 16, phi0 = 0
     - 2.2
     - 2.1062
     - +0.19 dB
   * - eq. (7) / N^2, N = 16, phi0 = pi/N
     - 2.2
     - 2.1895
     - +0.02 dB
   * - eq. (7) / N^2, N = 18, phi0 = 0
     - 2.2
     - 2.1178
     - +0.17 dB
   * - eq. (7) / N^2, N = 18, phi0 = pi/N
     - 2.2
     - 2.1836
     - +0.03 dB
   * - eq. (7) / N^2, N = 20, phi0 = 0
     - 2.2
     - 2.1261
     - +0.15 dB
   * - eq. (7) / N^2, N = 20, phi0 = pi/N
     - 2.2
     - 2.1794
     - +0.04 dB
   * - eq. (7) / N^2, N = 22, phi0 = 0
     - 2.2
     - 2.1322
     - +0.14 dB
   * - eq. (7) / N^2, N = 22, phi0 = pi/N
     - 2.2
     - 2.1763
     - +0.05 dB
   * - eq. (7) / N^2, N = 24, phi0 = 0
     - 2.2
     - 2.1369
     - +0.13 dB
   * - eq. (7) / N^2, N = 24, phi0 = pi/N
     - 2.2
     - 2.1739
     - +0.05 dB
   * - eq. (7) / N^2, N = 26, phi0 = 0
     - 2.2
     - 2.1405
     - +0.12 dB
   * - eq. (7) / N^2, N = 26, phi0 = pi/N
     - 2.2
     - 2.1721
     - +0.06 dB
   * - eq. (7) / N^2, N = 28, phi0 = 0
     - 2.2
     - 2.1434
     - +0.11 dB
   * - eq. (7) / N^2, N = 28, phi0 = pi/N
     - 2.2
     - 2.1706
     - +0.06 dB
   * - eq. (7) / N^2, N = 30, phi0 = 0
     - 2.2
     - 2.1457
     - +0.11 dB
   * - eq. (7) / N^2, N = 30, phi0 = pi/N
     - 2.2
     - 2.1694
     - +0.06 dB
   * - eq. (7) / N^2, N = 32, phi0 = 0
     - 2.2
     - 2.1476
     - +0.10 dB
   * - eq. (7) / N^2, N = 32, phi0 = pi/N
     - 2.2
     - 2.1685
     - +0.06 dB
   * - eq. (7) / N^2, N to infinity
     - 2.2
     - 2.1615 (64/(3\*pi\*\*2))
     - +0.08 dB

phi0 = pi/N gives the largest exact value and phi0 = 0 the smallest; every phi0 from 0 to 2 pi/N lies between.

3.3 Approximation 1.6 N^2 of equation (9)
-----------------------------------------

The exact eq. (9) divided by N^2 and its unit, beside the paper's 1.6; difference is the approximation over the exact form.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Paper
     - Ours
     - Difference
   * - eq. (9) / N^2, N = 4, phi0 = 0
     - 1.6
     - 1.0000
     - +2.04 dB
   * - eq. (9) / N^2, N = 4, phi0 = pi/N
     - 1.6
     - 2.0000
     - -0.97 dB
   * - eq. (9) / N^2, N = 6, phi0 = 0
     - 1.6
     - 1.3333
     - +0.79 dB
   * - eq. (9) / N^2, N = 6, phi0 = pi/N
     - 1.6
     - 1.7778
     - -0.46 dB
   * - eq. (9) / N^2, N = 8, phi0 = 0
     - 1.6
     - 1.4571
     - +0.41 dB
   * - eq. (9) / N^2, N = 8, phi0 = pi/N
     - 1.6
     - 1.7071
     - -0.28 dB
   * - eq. (9) / N^2, N = 10, phi0 = 0
     - 1.6
     - 1.5155
     - +0.24 dB
   * - eq. (9) / N^2, N = 10, phi0 = pi/N
     - 1.6
     - 1.6755
     - -0.20 dB
   * - eq. (9) / N^2, N = 12, phi0 = 0
     - 1.6
     - 1.5476
     - +0.14 dB
   * - eq. (9) / N^2, N = 12, phi0 = pi/N
     - 1.6
     - 1.6587
     - -0.16 dB
   * - eq. (9) / N^2, N = 14, phi0 = 0
     - 1.6
     - 1.5670
     - +0.09 dB
   * - eq. (9) / N^2, N = 14, phi0 = pi/N
     - 1.6
     - 1.6486
     - -0.13 dB
   * - eq. (9) / N^2, N = 16, phi0 = 0
     - 1.6
     - 1.5796
     - +0.06 dB
   * - eq. (9) / N^2, N = 16, phi0 = pi/N
     - 1.6
     - 1.6421
     - -0.11 dB
   * - eq. (9) / N^2, N = 18, phi0 = 0
     - 1.6
     - 1.5883
     - +0.03 dB
   * - eq. (9) / N^2, N = 18, phi0 = pi/N
     - 1.6
     - 1.6377
     - -0.10 dB
   * - eq. (9) / N^2, N = 20, phi0 = 0
     - 1.6
     - 1.5945
     - +0.01 dB
   * - eq. (9) / N^2, N = 20, phi0 = pi/N
     - 1.6
     - 1.6345
     - -0.09 dB
   * - eq. (9) / N^2, N = 22, phi0 = 0
     - 1.6
     - 1.5991
     - +0.00 dB
   * - eq. (9) / N^2, N = 22, phi0 = pi/N
     - 1.6
     - 1.6322
     - -0.09 dB
   * - eq. (9) / N^2, N = 24, phi0 = 0
     - 1.6
     - 1.6027
     - -0.01 dB
   * - eq. (9) / N^2, N = 24, phi0 = pi/N
     - 1.6
     - 1.6304
     - -0.08 dB
   * - eq. (9) / N^2, N = 26, phi0 = 0
     - 1.6
     - 1.6054
     - -0.01 dB
   * - eq. (9) / N^2, N = 26, phi0 = pi/N
     - 1.6
     - 1.6291
     - -0.08 dB
   * - eq. (9) / N^2, N = 28, phi0 = 0
     - 1.6
     - 1.6076
     - -0.02 dB
   * - eq. (9) / N^2, N = 28, phi0 = pi/N
     - 1.6
     - 1.6280
     - -0.08 dB
   * - eq. (9) / N^2, N = 30, phi0 = 0
     - 1.6
     - 1.6093
     - -0.03 dB
   * - eq. (9) / N^2, N = 30, phi0 = pi/N
     - 1.6
     - 1.6271
     - -0.07 dB
   * - eq. (9) / N^2, N = 32, phi0 = 0
     - 1.6
     - 1.6107
     - -0.03 dB
   * - eq. (9) / N^2, N = 32, phi0 = pi/N
     - 1.6
     - 1.6264
     - -0.07 dB
   * - eq. (9) / N^2, N to infinity
     - 1.6
     - 1.6211 (16/pi\*\*2)
     - -0.06 dB

phi0 = pi/N gives the largest exact value and phi0 = 0 the smallest; every phi0 from 0 to 2 pi/N lies between.

3.4 Equal switches in equation (7)
----------------------------------

The device sums with every switch at the largest size over those with sine sizes; difference is ours minus 4 dB.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Paper
     - Ours
     - Difference
   * - Equal switches over sine-sized, N = 4, phi0 = 0
     - about 4 dB
     - +6.02 dB
     - +2.02 dB
   * - Equal switches over sine-sized, N = 4, phi0 = pi/N
     - about 4 dB
     - +3.01 dB
     - -0.99 dB
   * - Equal switches over sine-sized, N = 6, phi0 = 0
     - about 4 dB
     - +4.77 dB
     - +0.77 dB
   * - Equal switches over sine-sized, N = 6, phi0 = pi/N
     - about 4 dB
     - +3.52 dB
     - -0.48 dB
   * - Equal switches over sine-sized, N = 8, phi0 = 0
     - about 4 dB
     - +4.39 dB
     - +0.39 dB
   * - Equal switches over sine-sized, N = 8, phi0 = pi/N
     - about 4 dB
     - +3.70 dB
     - -0.30 dB
   * - Equal switches over sine-sized, N = 10, phi0 = 0
     - about 4 dB
     - +4.21 dB
     - +0.21 dB
   * - Equal switches over sine-sized, N = 10, phi0 = pi/N
     - about 4 dB
     - +3.78 dB
     - -0.22 dB
   * - Equal switches over sine-sized, N = 12, phi0 = 0
     - about 4 dB
     - +4.12 dB
     - +0.12 dB
   * - Equal switches over sine-sized, N = 12, phi0 = pi/N
     - about 4 dB
     - +3.82 dB
     - -0.18 dB
   * - Equal switches over sine-sized, N = 14, phi0 = 0
     - about 4 dB
     - +4.07 dB
     - +0.07 dB
   * - Equal switches over sine-sized, N = 14, phi0 = pi/N
     - about 4 dB
     - +3.85 dB
     - -0.15 dB
   * - Equal switches over sine-sized, N = 16, phi0 = 0
     - about 4 dB
     - +4.04 dB
     - +0.04 dB
   * - Equal switches over sine-sized, N = 16, phi0 = pi/N
     - about 4 dB
     - +3.87 dB
     - -0.13 dB
   * - Equal switches over sine-sized, N = 18, phi0 = 0
     - about 4 dB
     - +4.01 dB
     - +0.01 dB
   * - Equal switches over sine-sized, N = 18, phi0 = pi/N
     - about 4 dB
     - +3.88 dB
     - -0.12 dB
   * - Equal switches over sine-sized, N = 20, phi0 = 0
     - about 4 dB
     - +3.99 dB
     - -0.01 dB
   * - Equal switches over sine-sized, N = 20, phi0 = pi/N
     - about 4 dB
     - +3.89 dB
     - -0.11 dB
   * - Equal switches over sine-sized, N = 22, phi0 = 0
     - about 4 dB
     - +3.98 dB
     - -0.02 dB
   * - Equal switches over sine-sized, N = 22, phi0 = pi/N
     - about 4 dB
     - +3.89 dB
     - -0.11 dB
   * - Equal switches over sine-sized, N = 24, phi0 = 0
     - about 4 dB
     - +3.97 dB
     - -0.03 dB
   * - Equal switches over sine-sized, N = 24, phi0 = pi/N
     - about 4 dB
     - +3.90 dB
     - -0.10 dB
   * - Equal switches over sine-sized, N = 26, phi0 = 0
     - about 4 dB
     - +3.96 dB
     - -0.04 dB
   * - Equal switches over sine-sized, N = 26, phi0 = pi/N
     - about 4 dB
     - +3.90 dB
     - -0.10 dB
   * - Equal switches over sine-sized, N = 28, phi0 = 0
     - about 4 dB
     - +3.96 dB
     - -0.04 dB
   * - Equal switches over sine-sized, N = 28, phi0 = pi/N
     - about 4 dB
     - +3.90 dB
     - -0.10 dB
   * - Equal switches over sine-sized, N = 30, phi0 = 0
     - about 4 dB
     - +3.95 dB
     - -0.05 dB
   * - Equal switches over sine-sized, N = 30, phi0 = pi/N
     - about 4 dB
     - +3.91 dB
     - -0.09 dB
   * - Equal switches over sine-sized, N = 32, phi0 = 0
     - about 4 dB
     - +3.95 dB
     - -0.05 dB
   * - Equal switches over sine-sized, N = 32, phi0 = pi/N
     - about 4 dB
     - +3.91 dB
     - -0.09 dB
   * - Equal switches over sine-sized, N to infinity
     - about 4 dB
     - +3.92 dB (pi^2/4)
     - -0.08 dB

The ratio is (N sin(pi/N) / (2 cos(pi/N - phi0)))^2, the same for both mechanisms; phi0 = 0 and pi/N bound it.

It holds for equal sizes at the largest sine size; at the same total size the two would be equal.

Section 4 repeats the claim: sine-scaled switches are about 4 dB lower than equal ones.

3.5 Equal capacitances in equation (9)
--------------------------------------

The device sums with every capacitance at the largest size over those with sine sizes; difference is ours minus 4 dB.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Paper
     - Ours
     - Difference
   * - Equal capacitances over sine-sized, N = 4, phi0 = 0
     - about 4 dB
     - +6.02 dB
     - +2.02 dB
   * - Equal capacitances over sine-sized, N = 4, phi0 = pi/N
     - about 4 dB
     - +3.01 dB
     - -0.99 dB
   * - Equal capacitances over sine-sized, N = 6, phi0 = 0
     - about 4 dB
     - +4.77 dB
     - +0.77 dB
   * - Equal capacitances over sine-sized, N = 6, phi0 = pi/N
     - about 4 dB
     - +3.52 dB
     - -0.48 dB
   * - Equal capacitances over sine-sized, N = 8, phi0 = 0
     - about 4 dB
     - +4.39 dB
     - +0.39 dB
   * - Equal capacitances over sine-sized, N = 8, phi0 = pi/N
     - about 4 dB
     - +3.70 dB
     - -0.30 dB
   * - Equal capacitances over sine-sized, N = 10, phi0 = 0
     - about 4 dB
     - +4.21 dB
     - +0.21 dB
   * - Equal capacitances over sine-sized, N = 10, phi0 = pi/N
     - about 4 dB
     - +3.78 dB
     - -0.22 dB
   * - Equal capacitances over sine-sized, N = 12, phi0 = 0
     - about 4 dB
     - +4.12 dB
     - +0.12 dB
   * - Equal capacitances over sine-sized, N = 12, phi0 = pi/N
     - about 4 dB
     - +3.82 dB
     - -0.18 dB
   * - Equal capacitances over sine-sized, N = 14, phi0 = 0
     - about 4 dB
     - +4.07 dB
     - +0.07 dB
   * - Equal capacitances over sine-sized, N = 14, phi0 = pi/N
     - about 4 dB
     - +3.85 dB
     - -0.15 dB
   * - Equal capacitances over sine-sized, N = 16, phi0 = 0
     - about 4 dB
     - +4.04 dB
     - +0.04 dB
   * - Equal capacitances over sine-sized, N = 16, phi0 = pi/N
     - about 4 dB
     - +3.87 dB
     - -0.13 dB
   * - Equal capacitances over sine-sized, N = 18, phi0 = 0
     - about 4 dB
     - +4.01 dB
     - +0.01 dB
   * - Equal capacitances over sine-sized, N = 18, phi0 = pi/N
     - about 4 dB
     - +3.88 dB
     - -0.12 dB
   * - Equal capacitances over sine-sized, N = 20, phi0 = 0
     - about 4 dB
     - +3.99 dB
     - -0.01 dB
   * - Equal capacitances over sine-sized, N = 20, phi0 = pi/N
     - about 4 dB
     - +3.89 dB
     - -0.11 dB
   * - Equal capacitances over sine-sized, N = 22, phi0 = 0
     - about 4 dB
     - +3.98 dB
     - -0.02 dB
   * - Equal capacitances over sine-sized, N = 22, phi0 = pi/N
     - about 4 dB
     - +3.89 dB
     - -0.11 dB
   * - Equal capacitances over sine-sized, N = 24, phi0 = 0
     - about 4 dB
     - +3.97 dB
     - -0.03 dB
   * - Equal capacitances over sine-sized, N = 24, phi0 = pi/N
     - about 4 dB
     - +3.90 dB
     - -0.10 dB
   * - Equal capacitances over sine-sized, N = 26, phi0 = 0
     - about 4 dB
     - +3.96 dB
     - -0.04 dB
   * - Equal capacitances over sine-sized, N = 26, phi0 = pi/N
     - about 4 dB
     - +3.90 dB
     - -0.10 dB
   * - Equal capacitances over sine-sized, N = 28, phi0 = 0
     - about 4 dB
     - +3.96 dB
     - -0.04 dB
   * - Equal capacitances over sine-sized, N = 28, phi0 = pi/N
     - about 4 dB
     - +3.90 dB
     - -0.10 dB
   * - Equal capacitances over sine-sized, N = 30, phi0 = 0
     - about 4 dB
     - +3.95 dB
     - -0.05 dB
   * - Equal capacitances over sine-sized, N = 30, phi0 = pi/N
     - about 4 dB
     - +3.91 dB
     - -0.09 dB
   * - Equal capacitances over sine-sized, N = 32, phi0 = 0
     - about 4 dB
     - +3.95 dB
     - -0.05 dB
   * - Equal capacitances over sine-sized, N = 32, phi0 = pi/N
     - about 4 dB
     - +3.91 dB
     - -0.09 dB
   * - Equal capacitances over sine-sized, N to infinity
     - about 4 dB
     - +3.92 dB (pi^2/4)
     - -0.08 dB

The ratio is (N sin(pi/N) / (2 cos(pi/N - phi0)))^2, the same for both mechanisms; phi0 = 0 and pi/N bound it.

It holds for equal sizes at the largest sine size; at the same total size the two would be equal.

Section 4 repeats the claim: sine-scaled switches are about 4 dB lower than equal ones.

3.6 Buffer noise, HRM against simple mixer
------------------------------------------

Equations (7) and (9) over (11) and (12), the simple mixer's TCA g_m at pi/4 g_max and its switches and node capacitance scaled with it; difference is the HRM over the simple mixer.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Paper
     - Ours
     - Difference
   * - direct, (7) / (11), N = 4, phi0 = 0
     - HRM higher for N >= 4
     - 0.607
     - -2.17 dB
   * - direct, (7) / (11), N = 4, phi0 = pi/N
     - HRM higher for N >= 4
     - 1.213
     - +0.84 dB
   * - direct, (7) / (11), N = 6, phi0 = 0
     - HRM higher for N >= 4
     - 1.820
     - +2.60 dB
   * - direct, (7) / (11), N = 6, phi0 = pi/N
     - HRM higher for N >= 4
     - 2.427
     - +3.85 dB
   * - direct, (7) / (11), N = 8, phi0 = 0
     - HRM higher for N >= 4
     - 3.536
     - +5.49 dB
   * - direct, (7) / (11), N = 8, phi0 = pi/N
     - HRM higher for N >= 4
     - 4.143
     - +6.17 dB
   * - direct, (7) / (11), N = 10, phi0 = 0
     - HRM higher for N >= 4
     - 5.747
     - +7.59 dB
   * - direct, (7) / (11), N = 10, phi0 = pi/N
     - HRM higher for N >= 4
     - 6.354
     - +8.03 dB
   * - direct, (7) / (11), N = 12, phi0 = 0
     - HRM higher for N >= 4
     - 8.451
     - +9.27 dB
   * - direct, (7) / (11), N = 12, phi0 = pi/N
     - HRM higher for N >= 4
     - 9.058
     - +9.57 dB
   * - direct, (7) / (11), N = 14, phi0 = 0
     - HRM higher for N >= 4
     - 11.647
     - +10.66 dB
   * - direct, (7) / (11), N = 14, phi0 = pi/N
     - HRM higher for N >= 4
     - 12.254
     - +10.88 dB
   * - direct, (7) / (11), N = 16, phi0 = 0
     - HRM higher for N >= 4
     - 15.335
     - +11.86 dB
   * - direct, (7) / (11), N = 16, phi0 = pi/N
     - HRM higher for N >= 4
     - 15.942
     - +12.03 dB
   * - direct, (7) / (11), N = 18, phi0 = 0
     - HRM higher for N >= 4
     - 19.515
     - +12.90 dB
   * - direct, (7) / (11), N = 18, phi0 = pi/N
     - HRM higher for N >= 4
     - 20.122
     - +13.04 dB
   * - direct, (7) / (11), N = 20, phi0 = 0
     - HRM higher for N >= 4
     - 24.187
     - +13.84 dB
   * - direct, (7) / (11), N = 20, phi0 = pi/N
     - HRM higher for N >= 4
     - 24.794
     - +13.94 dB
   * - direct, (7) / (11), N = 22, phi0 = 0
     - HRM higher for N >= 4
     - 29.351
     - +14.68 dB
   * - direct, (7) / (11), N = 22, phi0 = pi/N
     - HRM higher for N >= 4
     - 29.957
     - +14.77 dB
   * - direct, (7) / (11), N = 24, phi0 = 0
     - HRM higher for N >= 4
     - 35.006
     - +15.44 dB
   * - direct, (7) / (11), N = 24, phi0 = pi/N
     - HRM higher for N >= 4
     - 35.613
     - +15.52 dB
   * - direct, (7) / (11), N = 26, phi0 = 0
     - HRM higher for N >= 4
     - 41.154
     - +16.14 dB
   * - direct, (7) / (11), N = 26, phi0 = pi/N
     - HRM higher for N >= 4
     - 41.760
     - +16.21 dB
   * - direct, (7) / (11), N = 28, phi0 = 0
     - HRM higher for N >= 4
     - 47.793
     - +16.79 dB
   * - direct, (7) / (11), N = 28, phi0 = pi/N
     - HRM higher for N >= 4
     - 48.400
     - +16.85 dB
   * - direct, (7) / (11), N = 30, phi0 = 0
     - HRM higher for N >= 4
     - 54.924
     - +17.40 dB
   * - direct, (7) / (11), N = 30, phi0 = pi/N
     - HRM higher for N >= 4
     - 55.531
     - +17.45 dB
   * - direct, (7) / (11), N = 32, phi0 = 0
     - HRM higher for N >= 4
     - 62.547
     - +17.96 dB
   * - direct, (7) / (11), N = 32, phi0 = pi/N
     - HRM higher for N >= 4
     - 63.154
     - +18.00 dB
   * - direct, (7) / (11), N = 4, phi0 = 0, gain matched exactly
     - HRM higher for N >= 4
     - 0.749
     - -1.26 dB
   * - direct, (7) / (11), N = 4, phi0 = pi/N, gain matched exactly
     - HRM higher for N >= 4
     - 1.497
     - +1.75 dB
   * - direct, (7) / (11), N = 6, phi0 = 0, gain matched exactly
     - HRM higher for N >= 4
     - 1.996
     - +3.00 dB
   * - direct, (7) / (11), N = 6, phi0 = pi/N, gain matched exactly
     - HRM higher for N >= 4
     - 2.661
     - +4.25 dB
   * - direct, (7) / (11), N = 8, phi0 = 0, gain matched exactly
     - HRM higher for N >= 4
     - 3.724
     - +5.71 dB
   * - direct, (7) / (11), N = 8, phi0 = pi/N, gain matched exactly
     - HRM higher for N >= 4
     - 4.363
     - +6.40 dB
   * - indirect, (9) / (12), N = 4, phi0 = 0
     - HRM higher for N >= 4
     - 0.811
     - -0.91 dB
   * - indirect, (9) / (12), N = 4, phi0 = pi/N
     - HRM higher for N >= 4
     - 1.621
     - +2.10 dB
   * - indirect, (9) / (12), N = 6, phi0 = 0
     - HRM higher for N >= 4
     - 2.432
     - +3.86 dB
   * - indirect, (9) / (12), N = 6, phi0 = pi/N
     - HRM higher for N >= 4
     - 3.242
     - +5.11 dB
   * - indirect, (9) / (12), N = 8, phi0 = 0
     - HRM higher for N >= 4
     - 4.724
     - +6.74 dB
   * - indirect, (9) / (12), N = 8, phi0 = pi/N
     - HRM higher for N >= 4
     - 5.535
     - +7.43 dB
   * - indirect, (9) / (12), N = 10, phi0 = 0
     - HRM higher for N >= 4
     - 7.678
     - +8.85 dB
   * - indirect, (9) / (12), N = 10, phi0 = pi/N
     - HRM higher for N >= 4
     - 8.488
     - +9.29 dB
   * - indirect, (9) / (12), N = 12, phi0 = 0
     - HRM higher for N >= 4
     - 11.290
     - +10.53 dB
   * - indirect, (9) / (12), N = 12, phi0 = pi/N
     - HRM higher for N >= 4
     - 12.100
     - +10.83 dB
   * - indirect, (9) / (12), N = 14, phi0 = 0
     - HRM higher for N >= 4
     - 15.559
     - +11.92 dB
   * - indirect, (9) / (12), N = 14, phi0 = pi/N
     - HRM higher for N >= 4
     - 16.370
     - +12.14 dB
   * - indirect, (9) / (12), N = 16, phi0 = 0
     - HRM higher for N >= 4
     - 20.486
     - +13.11 dB
   * - indirect, (9) / (12), N = 16, phi0 = pi/N
     - HRM higher for N >= 4
     - 21.297
     - +13.28 dB
   * - indirect, (9) / (12), N = 18, phi0 = 0
     - HRM higher for N >= 4
     - 26.071
     - +14.16 dB
   * - indirect, (9) / (12), N = 18, phi0 = pi/N
     - HRM higher for N >= 4
     - 26.881
     - +14.29 dB
   * - indirect, (9) / (12), N = 20, phi0 = 0
     - HRM higher for N >= 4
     - 32.312
     - +15.09 dB
   * - indirect, (9) / (12), N = 20, phi0 = pi/N
     - HRM higher for N >= 4
     - 33.123
     - +15.20 dB
   * - indirect, (9) / (12), N = 22, phi0 = 0
     - HRM higher for N >= 4
     - 39.211
     - +15.93 dB
   * - indirect, (9) / (12), N = 22, phi0 = pi/N
     - HRM higher for N >= 4
     - 40.021
     - +16.02 dB
   * - indirect, (9) / (12), N = 24, phi0 = 0
     - HRM higher for N >= 4
     - 46.766
     - +16.70 dB
   * - indirect, (9) / (12), N = 24, phi0 = pi/N
     - HRM higher for N >= 4
     - 47.577
     - +16.77 dB
   * - indirect, (9) / (12), N = 26, phi0 = 0
     - HRM higher for N >= 4
     - 54.979
     - +17.40 dB
   * - indirect, (9) / (12), N = 26, phi0 = pi/N
     - HRM higher for N >= 4
     - 55.789
     - +17.47 dB
   * - indirect, (9) / (12), N = 28, phi0 = 0
     - HRM higher for N >= 4
     - 63.849
     - +18.05 dB
   * - indirect, (9) / (12), N = 28, phi0 = pi/N
     - HRM higher for N >= 4
     - 64.659
     - +18.11 dB
   * - indirect, (9) / (12), N = 30, phi0 = 0
     - HRM higher for N >= 4
     - 73.375
     - +18.66 dB
   * - indirect, (9) / (12), N = 30, phi0 = pi/N
     - HRM higher for N >= 4
     - 74.186
     - +18.70 dB
   * - indirect, (9) / (12), N = 32, phi0 = 0
     - HRM higher for N >= 4
     - 83.559
     - +19.22 dB
   * - indirect, (9) / (12), N = 32, phi0 = pi/N
     - HRM higher for N >= 4
     - 84.370
     - +19.26 dB
   * - indirect, (9) / (12), N = 4, phi0 = 0, gain matched exactly
     - HRM higher for N >= 4
     - 1.000
     - +0.00 dB
   * - indirect, (9) / (12), N = 4, phi0 = pi/N, gain matched exactly
     - HRM higher for N >= 4
     - 2.000
     - +3.01 dB
   * - indirect, (9) / (12), N = 6, phi0 = 0, gain matched exactly
     - HRM higher for N >= 4
     - 2.667
     - +4.26 dB
   * - indirect, (9) / (12), N = 6, phi0 = pi/N, gain matched exactly
     - HRM higher for N >= 4
     - 3.556
     - +5.51 dB
   * - indirect, (9) / (12), N = 8, phi0 = 0, gain matched exactly
     - HRM higher for N >= 4
     - 4.975
     - +6.97 dB
   * - indirect, (9) / (12), N = 8, phi0 = pi/N, gain matched exactly
     - HRM higher for N >= 4
     - 5.828
     - +7.66 dB

Simple mixer: beta = (pi/4) beta_max and C = (pi/4) C_max, since switch widths and node capacitance follow the TCA g_m (sections 2 and 3.2); buffers (g_m, g_mt, sigma_n), S and T_LO the same.

The signal is left as it is: pi/4 makes the conversion gains equal, so the noise ratio is the SNR ratio.

Rows marked gain matched exactly scale by (N/4) sin(pi/N) instead of pi/4; the simple mixer's noise falls and the ratio rises by -20 log10((N/pi) sin(pi/N)): 0.91 dB at N = 4, 0.23 dB at N = 8.

Direct: 6/pi^2 cot-ratio; indirect: 8/pi^2 cot-ratio, with cot-ratio cos^2(pi/N - phi0)/sin^2(pi/N).

3.7 hrm8: drawn weights against the sine law
--------------------------------------------

N = 8, phi0 = 0, path weights (0, 5, 7, 5, 0, 5, 7, 5) with 7 as beta_max and C_max, summed device by device, beside equations (7) and (9) in their units; difference is ours over the paper.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Paper
     - Ours
     - Difference
   * - hrm8 direct, weights 5:7:5, over eq. (7)
     - eq. (7): 124.34
     - 125.82
     - +0.05 dB
   * - hrm8 direct, equal on all 8 paths, over eq. (7)
     - about 4 dB
     - +4.39 dB
     - +0.39 dB
   * - hrm8 direct, equal on the 6 drawn paths, over eq. (7)
     - not stated
     - +1.89 dB
     - no paper figure
   * - hrm8 indirect, weights 5:7:5, over eq. (9)
     - eq. (9): 93.25
     - 94.37
     - +0.05 dB
   * - hrm8 indirect, equal on all 8 paths, over eq. (9)
     - about 4 dB
     - +4.39 dB
     - +0.39 dB
   * - hrm8 indirect, equal on the 6 drawn paths, over eq. (9)
     - not stated
     - +1.89 dB
     - no paper figure
   * - hrm8 direct gain of M_0 on output (0, 4), beta_max V_eff^2 g_m / (S T_LO g_mt)
     - not stated
     - 136/21 = 6.4762
     - no paper figure
   * - hrm8 direct gain of M_1 on output (0, 4), beta_max V_eff^2 g_m / (S T_LO g_mt)
     - not stated
     - -68/21 = -3.2381
     - no paper figure
   * - hrm8 direct gain of M_7 on output (0, 4), beta_max V_eff^2 g_m / (S T_LO g_mt)
     - not stated
     - -68/21 = -3.2381
     - no paper figure
   * - hrm8 indirect gain of M_0 on output (0, 4), C_max g_m / (T_LO g_mt)
     - not stated
     - 34/7 = 4.8571
     - no paper figure
   * - hrm8 indirect gain of M_7 on output (0, 4), C_max g_m / (T_LO g_mt)
     - not stated
     - -34/7 = -4.8571
     - no paper figure

Devices of output (0, 4): M_0 and M_4 own, M_7 and M_3 upstream, M_1 and M_5 downstream. The gains of M_4, M_3, M_5 are those of M_0, M_7, M_1 with the sign turned.

Direct shares: each own device 1/3 of eq. (7), each neighbour 1/12; indirect: each of the four 1/4 of eq. (9).

.. written by `serac-miller nmc-record` from serac_miller/nmc.py; rerun it to rewrite this file

NMC small-signal model
======================

The sizing core models the three-stage nested-Miller amplifier of Fig. 3 of "A three-stage NMC operational amplifier with enhanced slew rate for switched-capacitor circuits" (Section 3.2). Each stage is a transconductor gm_i with an output resistance R_i. C1 and C2 load the stage-1 and stage-2 outputs, Cm1 joins the stage-1 output to the output, Cm2 joins the stage-2 output to the output, and CL loads the output. Stages 1 and 2 do not invert and stage 3 does, so A(0) is negative and the loop gain at unity feedback is -A(s). Every expression below is computed by sympy in ``serac_miller/nmc.py``.

Node equations
--------------

Currents leaving the stage-1 output, the stage-2 output and the output:

.. math::

   C_{1} s v_{1} + C_{m1} s \left(v_{1} - v_{out}\right) - g_{m1} v_{in} + \frac{v_{1}}{R_{1}} = 0

.. math::

   C_{2} s v_{2} + C_{m2} s \left(v_{2} - v_{out}\right) - g_{m2} v_{1} + \frac{v_{2}}{R_{2}} = 0

.. math::

   C_{L} s v_{out} + C_{m1} s \left(- v_{1} + v_{out}\right) + C_{m2} s \left(- v_{2} + v_{out}\right) + g_{m3} v_{2} + \frac{v_{out}}{R_{3}} = 0

Transfer function
-----------------

Solving the node equations gives A(s) = N(s)/D(s) with D(0) = 1, three poles and two zeros:

.. list-table:: Coefficients of A(s)
   :header-rows: 1

   * - power
     - N(s)
     - D(s)
   * - 1
     - :math:`- R_{1} R_{2} R_{3} g_{m1} g_{m2} g_{m3}`
     - :math:`1`
   * - s^1
     - :math:`R_{1} R_{3} g_{m1} \left(C_{m1} + C_{m2} R_{2} g_{m2}\right)`
     - :math:`C_{1} R_{1} + C_{2} R_{2} + C_{L} R_{3} + C_{m1} R_{1} R_{2} R_{3} g_{m2} g_{m3} + C_{m1} R_{1} + C_{m1} R_{3} + C_{m2} R_{2} R_{3} g_{m3} + C_{m2} R_{2} + C_{m2} R_{3}`
   * - s^2
     - :math:`C_{m1} R_{1} R_{2} R_{3} g_{m1} \left(C_{2} + C_{m2}\right)`
     - :math:`C_{1} C_{2} R_{1} R_{2} + C_{1} C_{L} R_{1} R_{3} + C_{1} C_{m1} R_{1} R_{3} + C_{1} C_{m2} R_{1} R_{2} R_{3} g_{m3} + C_{1} C_{m2} R_{1} R_{2} + C_{1} C_{m2} R_{1} R_{3} + C_{2} C_{L} R_{2} R_{3} + C_{2} C_{m1} R_{1} R_{2} + C_{2} C_{m1} R_{2} R_{3} + C_{2} C_{m2} R_{2} R_{3} + C_{L} C_{m1} R_{1} R_{3} + C_{L} C_{m2} R_{2} R_{3} - C_{m1} C_{m2} R_{1} R_{2} R_{3} g_{m2} + C_{m1} C_{m2} R_{1} R_{2} R_{3} g_{m3} + C_{m1} C_{m2} R_{1} R_{2} + C_{m1} C_{m2} R_{1} R_{3} + C_{m1} C_{m2} R_{2} R_{3}`
   * - s^3
     - 
     - :math:`R_{1} R_{2} R_{3} \left(C_{1} C_{2} C_{L} + C_{1} C_{2} C_{m1} + C_{1} C_{2} C_{m2} + C_{1} C_{L} C_{m2} + C_{1} C_{m1} C_{m2} + C_{2} C_{L} C_{m1} + C_{2} C_{m1} C_{m2} + C_{L} C_{m1} C_{m2}\right)`

Factored form
-------------

The paper's assumptions are applied by scaling every R_i as 1/epsilon and C1, C2 as epsilon and keeping the lowest order in epsilon of each coefficient (gm_i R_i much larger than 1, Cm1, Cm2 and CL much larger than C1 and C2). The denominator then splits into the dominant pole and a second-order factor:

.. math::

   A(s) \approx A_{dc} \frac{- \frac{C_{m1} C_{m2} s^{2}}{g_{m2} g_{m3}} - \frac{C_{m2} s}{g_{m3}} + 1}{(1 + s/p_1)(1 + a s + b s^{2})}

.. list-table:: Leading-order terms
   :header-rows: 1

   * - term
     - derived
     - equation (3)
   * - A_dc
     - :math:`- R_{1} R_{2} R_{3} g_{m1} g_{m2} g_{m3}`
     - :math:`- R_{1} R_{2} R_{3} g_{m1} g_{m2} g_{m3}`
   * - p_1
     - :math:`\frac{1}{C_{m1} R_{1} R_{2} R_{3} g_{m2} g_{m3}}`
     - :math:`\frac{1}{C_{m1} R_{1} R_{2} R_{3} g_{m2} g_{m3}}`
   * - a
     - :math:`- \frac{C_{m2} \left(g_{m2} - g_{m3}\right)}{g_{m2} g_{m3}}`
     - :math:`\frac{C_{m2} \left(- g_{m2} + g_{m3}\right)}{g_{m2} g_{m3}}`
   * - b
     - :math:`\frac{C_{L} C_{m2}}{g_{m2} g_{m3}}`
     - :math:`\frac{C_{L} C_{m2}}{g_{m2} g_{m3}}`

The derived numerator differs from that of equation (3) by :math:`0`, and the factored denominator by :math:`0`. The zeros keep C2 beside Cm2 in the full response (the s^2 term of N(s) above), which the factored form drops.

Natural frequency and damping
-----------------------------

From 1 + a s + b s^2 = 1 + 2 zeta s/wn + s^2/wn^2, the natural frequency is 1/sqrt(b) and the damping is a wn/2. The exact damping keeps gm3 - gm2. The leading-order form is the first term of its series in gm2/gm3.

.. list-table:: Derived and printed forms
   :header-rows: 1

   * - quantity
     - derived
     - printed
     - derived over printed
   * - wn
     - :math:`\frac{\sqrt{g_{m2}} \sqrt{g_{m3}}}{\sqrt{C_{L}} \sqrt{C_{m2}}}`
     - :math:`\frac{\sqrt{g_{m2}} \sqrt{g_{m3}}}{\sqrt{C_{L}} \sqrt{C_{m2}}}` (6)
     - :math:`1`
   * - zeta, exact
     - :math:`\frac{\sqrt{C_{m2}} \left(- g_{m2} + g_{m3}\right)}{2 \sqrt{C_{L}} \sqrt{g_{m2}} \sqrt{g_{m3}}}`
     - :math:`\frac{\sqrt{C_{m2}} \sqrt[4]{g_{m3}}}{2 \sqrt{C_{L}} \sqrt[4]{g_{m2}}}` (7)
     - :math:`\frac{- g_{m2} + g_{m3}}{\sqrt[4]{g_{m2}} g_{m3}^{\frac{3}{4}}}`
   * - zeta, gm3 >> gm2
     - :math:`\frac{\sqrt{C_{m2}} \sqrt{g_{m3}}}{2 \sqrt{C_{L}} \sqrt{g_{m2}}}`
     - :math:`\frac{\sqrt{C_{m2}} \sqrt[4]{g_{m3}}}{2 \sqrt{C_{L}} \sqrt[4]{g_{m2}}}` (7)
     - :math:`\frac{\sqrt[4]{g_{m3}}}{\sqrt[4]{g_{m2}}}`
   * - Cm2, exact
     - :math:`\frac{4 C_{L} g_{m2} g_{m3} \zeta^{2}}{\left(g_{m2} - g_{m3}\right)^{2}}`
     - 
     - 
   * - Cm2, gm3 >> gm2
     - :math:`\frac{4 C_{L} g_{m2} \zeta^{2}}{g_{m3}}`
     - :math:`\frac{4 C_{L} g_{m2} \zeta^{2}}{g_{m3}}` (8)
     - :math:`1`
   * - Cm2, (7) inverted
     - 
     - :math:`\frac{4 C_{L} \sqrt{g_{m2}} \zeta^{2}}{\sqrt{g_{m3}}}`
     - 

Equation (6) is reproduced, and equation (8) is the leading-order form inverted. The printed equation (7) has the square root of gm3/gm2 under the outer root, where the derivation has gm3/gm2 itself, so it gives a lower damping for gm3 > gm2 and a larger Cm2 for a given damping. The tool never sizes with the printed form. The acceptance case uses the leading-order form, which equation (8) inverts, the search holds the damping of the full response, and all three forms are printed beside each other.

Equation (9)
------------

With the zeros neglected, as in the paper, the loop gain near crossover is wu/s over the second-order factor, with wu = gm1/Cm1. Setting 180 deg plus its phase at wu to the phase margin phi_m gives a quadratic in wn/wu, whose positive root is

.. math::

   \frac{\omega_n}{\omega_u} = \zeta \tan{\left(\phi_{m} \right)} + \sqrt{\zeta^{2} \tan^{2}{\left(\phi_{m} \right)} + 1}

so that, for any natural frequency,

.. math::

   C_{m1} = \frac{g_{m1} \left(\zeta \tan{\left(\phi_{m} \right)} + \sqrt{\zeta^{2} \tan^{2}{\left(\phi_{m} \right)} + 1}\right)}{\omega_{n}}

Equation (9) follows when wn is taken from equation (6) at the leading-order Cm2 of equation (8), which makes wn = gm3/(2 zeta CL):

.. math::

   C_{m1} = \frac{2 C_{L} g_{m1} \zeta \left(\zeta \tan{\left(\phi_{m} \right)} + \sqrt{\zeta^{2} \tan^{2}{\left(\phi_{m} \right)} + 1}\right)}{g_{m3}}

Its difference from the printed equation (9) is :math:`0`. With the exact Cm2 the natural frequency is lower by (gm3 - gm2)/gm3, and both zeros move the crossover phase, so the tool judges the phase margin on the full response of A(s) and keeps equation (9) for the acceptance case and this record.

Worked points
-------------

Both points are evaluated at C1 = C2 = 0 and 40 dB in each stage. The full-response phase margin is taken from -A(s) swept from below the dominant pole, with its phase unwrapped from there.

The acceptance case: gm1 = 1.000e-3 S, gm2 = 2.000e-3 S, gm3 = 9.249e-3 S, Cm1 = 964.0e-15 F, Cm2 = 847.6e-15 F, CL = 2.000e-12 F (gm3 from equation (9) at a phase margin of 64 deg, Cm2 from equation (8) at zeta = 0.7).

The Table 1 point: gm1 = 620.0e-6 S, gm2 = 2.300e-3 S, gm3 = 10.10e-3 S, Cm1 = 800.0e-15 F, Cm2 = 500.0e-15 F, CL = 2.000e-12 F (the class AB OTA's gm1, gm2 (M9/M10), gm3 (M13/M14), Cm1 and Cm2 as listed in Table 1).

.. list-table:: Damping, Cm2 and phase margin
   :header-rows: 1

   * - quantity
     - acceptance case
     - Table 1 point
   * - zeta at the Cm2 above, gm3 >> gm2
     - 0.7000
     - 0.5239
   * - zeta at the Cm2 above, exact
     - 0.5486
     - 0.4046
   * - zeta at the Cm2 above, printed (7)
     - 0.4773
     - 0.3619
   * - Cm2 for zeta = 0.7, gm3 >> gm2 (8)
     - 847.6e-15 F
     - 892.7e-15 F
   * - Cm2 for zeta = 0.7, exact
     - 1.380e-12 F
     - 1.497e-12 F
   * - Cm2 for zeta = 0.7, printed (7)
     - 1.823e-12 F
     - 1.871e-12 F
   * - phase margin promised by (9) at the gm3 >> gm2 zeta
     - 64.00 deg
     - 80.19 deg
   * - full-response phase margin at the Cm2 above
     - 60.60 deg
     - 79.68 deg
   * - full-response unity-gain frequency at the Cm2 above
     - 181.4e6 Hz
     - 126.8e6 Hz
   * - full-response phase margin at the gm3 >> gm2 Cm2
     - 60.60 deg
     - 71.44 deg
   * - full-response phase margin at the exact Cm2
     - 44.48 deg
     - 59.50 deg
   * - full-response phase margin at the printed Cm2
     - 34.89 deg
     - 53.01 deg

The paper rounds the acceptance case to Cm1 of about 1 pF and Cm2 = 0.8 pF. Those values are printed by ``serac-miller nmc`` beside the computed ones and never asserted.

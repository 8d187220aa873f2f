Offset budget
=============

The offset after trim at iref 1 uA, against the limit of 12 nA. The first
six terms are the plan's, worked by hand. The detector term comes from the
calib record against the detector's capacitance, and the noise term from the
comparator's S-curves. Both were run on the extracted core.

Terms
-----

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Term
     - Share
   * - quantisation, half an LSB after centring
     - 2.0 nA
   * - DAC step error at the final code, unit cells at 3 % sigma
     - 1.5 nA
   * - half-LSB cell error
     - 0.3 nA
   * - Mr2 against Md, sigma 1.25 nA, 3 sigma over 20 draws
     - 3.75 nA
   * - Mr2 and Md drain voltages, cascoded
     - 0.3 nA
   * - calibration against use (switch charge, off-switch leakage)
     - 1.5 nA
   * - detector capacitance from 200 to 450 fF, against 300 fF
     - 2.0 nA
   * - noise in the seven trim decisions, majority of five, 1.62 sigma
     - 4.0 nA
   * - linear sum
     - 15.3 nA

Detector term
-------------

``make calib-cdet`` runs calib without mismatch at 0, 100, 200, 300, 450 and
600 fF on the pin, at every corner. The worst distance from the 300 fF
figure over 200 to 450 fF is 1.99 nA (ff_hot, 450 fF). Over 0 to 600 fF it is
7.3 nA (ff_hot, no capacitance), which is why the port table bounds the
capacitance.

Noise term
----------

- A trim decision taken at a distance x from the threshold goes wrong in
  one comparison with the probability Q(x / sigma). The majority of five
  goes wrong with the probability of three or more such flips, and a wrong
  decision moves the residual by about x.
- We take the x at which the majority goes wrong with the probability of a
  one-sided 3 sigma, 0.135 %. That is 3.0 sigma for one comparison,
  2.03 sigma for three, 1.62 sigma for five, 1.39 sigma for seven and
  1.23 sigma for nine.
- sigma is the largest S-curve figure over the three corners
  (``make scurve``, doc/results/scurve.md): 2.46 nA at ss_cold, against
  2.26 nA at tt and 2.23 nA at ff_hot. These are thermal noise only, because
  a transient carries no flicker noise.
- The .noise estimate of the ``noise`` bench (``make noise-records``,
  doc/results/noise.md) gives 2.79, 2.79 and 3.27 nA at tt, ss_cold and
  ff_hot, with flicker and the reference path, referred through the DC gain
  over a band that ends at 1/(2 t_split). With the sampled reset term it gives
  3.12, 3.08 and 3.66 nA. It is an estimate at the balanced latch point and
  lies about 40 % above the S-curve at tt.

Votes
-----

The budget does not close with the measured sigma, so fewer votes are not
an option and the calibration keeps five (done in period 44). Seven votes
would take 0.57 nA off the noise term at 14 more periods, which does not
close it either. The noise itself has to come down.

Where it stands
---------------

- The linear sum is 15.3 nA against 12 nA and does not close.
- The calib runs are noiseless transients, so offset_trim is judged without
  noise. This stands on the pending list as ``offset-noise``, with the
  attempts to lower the noise in doc/results/scurve_attempts.md.

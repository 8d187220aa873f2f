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
   * - noise in the seven trim decisions, majority of seven, 1.39 sigma
     - 3.4 nA
   * - linear sum
     - 14.75 nA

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

The linear sum adds worst cases that do not coincide, so the votes come from
a model record instead (``make noise-votes``, doc/results/noise_votes.md). It
calibrates 5000 parameter sets a corner, drawn from the block statistics of
model-bench runs on the extracted core, with each corner's S-curve sigma on
every comparison, and finds the threshold that each calibration leaves. We
fixed the margin first: the 99.9 % point within 8 nA at every corner, which
leaves a third of the limit for what the model does not hold (the detector's
capacitance and drift).

.. list-table::
   :header-rows: 1

   * - Votes
     - tt (nA)
     - ss_cold (nA)
     - ff_hot (nA)
   * - none (noiseless)
     - 6.00
     - 6.75
     - 7.75
   * - 1
     - 9.00
     - 9.50
     - 10.00
   * - 3
     - 8.00
     - 8.25
     - 8.75
   * - 5
     - 7.25
     - 7.75
     - 8.75
   * - 7
     - 6.75
     - 7.75
     - 8.00

Seven votes are the fewest that keep the margin at every corner, so the
controller takes seven and done rises in period 58. One calibration in 5000
ended beyond 12 nA, at ss_cold with one vote; none did with three or more.

Where it stands
---------------

- The linear sum is 14.75 nA against 12 nA and does not close, but the record
  with the terms drawn together keeps 99.9 % of calibrations within 8 nA.
- The calib runs are noiseless transients, so offset_trim is judged without
  noise. The record above stands in for a transient run with noise.

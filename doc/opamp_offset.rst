Op-amp input offset over 500 samples
====================================

The input offset of the op-amp's schematic is simulated with the unity-gain follower of ``benches/offset.sp`` at VDD/2, one mismatch sample a run, at tt and ss_hot. The offset is OUT less INP. Sample N runs with seed N, so the 40 samples of sign-off are samples 1 to 40 of the 500-sample run, and the two runs agree on them sample by sample. This page is written by ``doc/opamp_offset.py`` from the runs of ``make offset-500`` and must not be edited by hand.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma, 500 (mV)
     - Mean, 500 (mV)
     - Sigma, 40 (mV)
     - Mean, 40 (mV)
     - Hand sigma (mV)
     - Hand / sigma, 500
     - Within 20%
   * - tt
     - 1.056
     - -0.156
     - 0.658
     - -0.174
     - 1.002
     - 0.949
     - yes
   * - ss_hot
     - 1.096
     - -0.176
     - 0.695
     - -0.210
     - 1.054
     - 0.962
     - yes

The hand estimate lies within 20% of the 500-sample sigma at both corners. At 95% confidence a sigma taken over 500 samples is known to about +-6%, and one over 40 samples to about +-22%, so the 40-sample figures of sign-off are printed for comparison only. The mean of 500 samples is known to about +-0.09 sigma. At tt and ss_hot the 40-sample sigma lies outside that band (-38% and -37% against the 500-sample sigma), so the 40-sample rows, which take seeds 1 to 40, read the offset low there.

Hand estimate
-------------

The offset at the input is the pair's own mismatch added to those of the PMOS sources and the mirror, each referred to the input by its gm over gm1:

.. math::

   \sigma_{in}^2 = \sigma_{pair}^2 + \left(\frac{g_{m10}}{g_{m1}} \sigma_{src}\right)^2 + \left(\frac{g_{m3}}{g_{m1}} \sigma_{mirror}\right)^2

Each sigma is the Pelgrom sigma of the gate-voltage difference of a matched pair, from the kit's mismatch parameters (``sg13g2_moshv_mismatch.lib``) at the W and L of ``build/spice/opamp.spice`` and the device's gm/Id at the corner. The operating point is printed by ``benches/offset_op.sp``, the follower at VDD/2 without mismatch. ``pieplace.analysis.offset.estimate`` computes the figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices, W by L (um)
     - gm (mS)
     - gm/Id (1/V)
     - Gate sigma (mV)
     - At the input (mV)
   * - tt
     - M1, M2, 156 by 1.25
     - 1.469
     - 11.84
     - 0.766
     - 0.766
   * - tt
     - M10, M11, 100 by 2
     - 0.817
     - 3.19
     - 0.812
     - 0.451
   * - tt
     - M3, M4, 32 by 2.5
     - 0.571
     - 4.33
     - 1.188
     - 0.461
   * - tt
     - total
     -
     -
     -
     - 1.002
   * - ss_hot
     - M1, M2, 156 by 1.25
     - 1.198
     - 9.65
     - 0.793
     - 0.793
   * - ss_hot
     - M10, M11, 100 by 2
     - 0.660
     - 2.60
     - 0.945
     - 0.520
   * - ss_hot
     - M3, M4, 32 by 2.5
     - 0.447
     - 3.44
     - 1.234
     - 0.460
   * - ss_hot
     - total
     -
     -
     -
     - 1.054

The fold cascodes M7, M8 and the mirror cascodes M5, M6 are left out. A threshold step in a cascode moves its source node, so it reaches the output only through the output conductance there (gds10 + gds1 at A, gds3 at X3), and with them the hand sigma would rise by 0.05% at tt and 0.06% at ss_hot. The tail and the bias cells carry no differential error.

Runs
----

The runs were made on commit b85e80e with a clean work tree. ``make offset-500`` ran these commands in turn, and the four offset runs took 47 s in all on 8 cores:

.. code-block:: text

   signoff sim signoff/opamp.toml offset --schematic --corner tt --samples 500
   signoff sim signoff/opamp.toml offset --schematic --corner tt --samples 40
   signoff sim signoff/opamp.toml offset_op --schematic --corner tt
   signoff sim signoff/opamp.toml offset --schematic --corner ss_hot --samples 500
   signoff sim signoff/opamp.toml offset --schematic --corner ss_hot --samples 40
   signoff sim signoff/opamp.toml offset_op --schematic --corner ss_hot

Each run's decks, logs and per-sample figures are kept under ``build/offset_500``.

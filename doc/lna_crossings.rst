=================================
bafle LNA at the corner crossings
=================================

1. Design
=========

signoff judges the LNA at the four locked corners of signoff/lna.limits.toml, which pair the slow
devices with the low supply and the fast devices with the high one. The six crossings below combine
process, supply, temperature and passives in ways that no locked corner does, and
benches/lna_crossings.py runs the dc, sp, noise, iip3 and supply benches once at each of them. The script
is not part of CI, because each two-tone run takes about three minutes.

The crossings are listed in Table 1. The passives column gives the rppd and cap_cmim corner, which are
always the same.

.. list-table:: Table 1. Crossings.
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Passives
   * - sf_hot_low
     - sf
     - 1.08 V
     - 85 °C
     - typ
   * - fs_hot_low
     - fs
     - 1.08 V
     - 85 °C
     - typ
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 °C
     - typ
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - −40 °C
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 85 °C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - −40 °C
     - wcs

Every binding row of signoff/lna.limits.toml is judged at every crossing, with its limit read from that
file. The stretch rows are printed but not judged, and the mismatch rows are left out because they need
samples. The idd row is held at 1.2 V by its ``at`` table, as signoff holds it at the locked corners, so
the dc bench is run a second time at each crossing with VDD at 1.2 V and that run's idd_ma is the one
judged. A bench that fails, or a figure that is not printed exactly once, counts as a miss.

The script exits with the codes below.

.. list-table:: Table 2. Exit codes.
   :header-rows: 1
   :widths: 15 85

   * - Code
     - Meaning
   * - 0
     - every binding row holds at every crossing
   * - 1
     - a binding row misses at some crossing, and every bench printed its figures
   * - 2
     - a bench failed or left a figure out, an unknown crossing was named, or the limits file could not be read

2. Results
==========

The figures are listed in Table 3, one row for each crossing, as the bench's post scripts and decks print
them. idd_ma is taken at the crossing's own VDD, and idd_ma@vdd=1.2 at 1.2 V.

.. csv-table:: Table 3. Figures at the crossings.
   :header-rows: 1

   crossing, idd_ma, headroom_min_mv, headroom_full_scale_mv, mirror_ratio, s21_min_db, flatness_db, s11_max_db, s22_max_db, mu_min, nf_max_db, iip3_dbm, supply_gain_max_db, idd_ma@vdd=1.2
   sf_hot_low,   9.08, 43.97, 46.34, 57.26, 10.43, 1.35,  -9.81, -2.97, 1.01, 5.59, -6.69, -15.98, 9.18
   fs_hot_low,   9.10, 37.96, 67.32, 57.61, 10.38, 1.25,  -9.91, -2.93, 1.01, 5.61, -6.42, -15.92, 9.20
   ff_hot_low,   9.16, 39.10, 44.73, 57.75, 10.25, 1.16, -10.28, -3.26, 1.01, 5.70, -6.47, -15.78, 9.26
   ss_cold_bcs,  8.92, 39.18, 56.57, 57.29, 12.76, 1.65,  -8.40, -2.33, 1.01, 3.70, -7.82, -16.72, 9.04
   ss_hot_bcs,   9.10, 24.92, 48.11, 57.20, 10.54, 1.24,  -9.88, -2.61, 1.01, 5.56, -6.75, -15.19, 9.21
   ff_cold_wcs,  9.13, 88.85, 93.97, 58.09, 12.07, 2.05,  -9.49, -3.83, 1.01, 3.90, -7.37, -18.81, 9.04

One binding row misses on the re-sized design: NF at the four hot crossings with the 1.08 V supply
(sf_hot_low, fs_hot_low, ff_hot_low and ss_hot_bcs), at 5.56 to 5.70 dB against its maximum of 5.5 dB.
NF also misses at 85 °C with the 1.32 V supply, on ff, tt and ss devices, and those crossings are not in
Table 1, so the script does not run them.
S21 holds at every crossing, 10.25 dB at least (ff_hot_low), where the first search's design fell to
8.80 dB. ss_cold_bcs and ff_cold_wcs meet every binding row. The locked slow_hot corner reads 5.45 dB, so
the hot crossings cost 0.1 to 0.25 dB of NF more than the ss process at the same heat and supply. mu_min
is 1.01 at every crossing, the least margin among the rows that hold. These misses stand in the reason of
bafle:study:crossings on signoff/pending.

Among the stretch rows, S22, the supply gain and IIP3's −5 dBm miss at every crossing, NF misses its
4.2 dB at the four hot crossings, and S11 misses its −10 dB at every crossing except ff_hot_low.

3. Runs
=======

The figures of Table 3 were printed by the command below on the working copy that became bbd9907, the
commit of the re-sized design, whose design file and netlists it used.
The run took about 9 minutes on two cores beside other work, and its exit code was 1. The run at 45708dd,
on the first search's design, missed S21 at the four hot crossings as well (8.80 to 9.20 dB).

.. code-block:: sh

   taskset -c 0,1 python3 benches/lna_crossings.py

Each run leaves its deck, ngspice.out and run.log in build/crossings/NAME/BENCH, and the second dc run
in build/crossings/NAME/dc_vdd1.2. Crossing names given as arguments run those crossings alone. After a
re-sizing, the command is run again, and the rows of Table 3 are replaced by the script's printed rows,
which come in the same column order. The misses, the exit code and the commit in this section are
updated with them.

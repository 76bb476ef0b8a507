Trim search misled by comparator noise
======================================

The trim bench is a noiseless transient, and the logic bench's noisy searches used 0.5 mV of
noise against a 0.5 mV trim step, so neither put the comparators' own noise into the search. The
search bench (``search`` at each corner) does: a .noise run of the comparator bank at the
calibration operating point gives each comparator's input-referred noise (an estimate, because
the latch is clocked) and a DC run gives its trim step, and 100 controllers then search in Icarus
around behavioural comparators with offsets drawn at 5 mV rms and that noise on every decision.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Noise, first-bit / middle / outer comparator (mV rms, estimate)
     - 0.815 / 0.787 / 1.327
     - 0.677 / 0.658 / 1.104
     - 0.906 / 0.866 / 1.466
   * - Trim step, first-bit / middle / outer (mV)
     - 0.399 / 0.352 / 0.364
     - 0.336 / 0.303 / 0.315
     - 0.455 / 0.394 / 0.407
   * - Worst zero code before the fix (mV)
     - 2.721
     - 2.285
     - 3.523
   * - Draws with a zero code beyond 1.5 mV, before the fix
     - 10
     - 4
     - 13
   * - Worst cycle-1 code before the fix (mV)
     - 2.978
     - 1.457
     - 2.753

The controller before the fix was run from the same run folders through the bench's
``--controller`` option. The worst codes were those of the outer comparators.

Cause
-----

Trim bits 7 to 3 took one decision each. A decision within about two noise sigmas of its
threshold can go either way, and the search then ends up to that many trim steps from the right
code. The closing majority-of-seven test moves one code and cannot repair it. The plan budgeted
0.5 mV of comparator noise. The outer comparators' shared load carries two pairs, so their preamp
has a gain of only 1.33 from the bus and their noise is 3.6 trim steps. Half or more of the outer
preamp's output noise power lies above 1 GHz, so the estimate is pessimistic for a latch that
integrates for a few hundred picoseconds.

Fix
---

Every trim bit and the closing test are now decided by a sequential majority. The votes stop as
soon as one side leads by six, and after 31 votes a plain majority decides. A clear decision
takes six votes and a close one up to 31. The margin of six and the limit of 31 votes were chosen with a scratch
model of the search (not kept) and checked on the search bench. To keep the decision one gate
from its registers, each comparator runs its own search (a round waits for the slowest) and the
flags that the two outcomes of a vote need are registered a vote ahead. One-vote mode is
unchanged.

After the fix the search bench gives 0.794, 0.743 and 0.905 mV as the worst zero code and 0.826,
0.787 and 1.080 mV as the worst cycle-1 code at typical, slow_cold and fast_hot, with no draw
beyond 1.5 mV. Three more sets of 300 draws at fast_hot (``benches/search_post.py --seed 1001``,
``5001`` and ``9001`` on the fast_hot run folder) gave 1.017, 1.051 and 1.078 mV, again none
beyond. Calibration takes 216 clocks with noiseless decisions (logic bench), 405 to 409 on average
and at most 492 with the noise estimates (search bench), and 78 in one-vote mode as before. The
trim bench at typical, without mismatch, reached the same codes and residual offsets as before to
within 0.003 mV and took 338 s of CPU against 273 s.

RTN read-margin engine
======================

``kelbit rtn`` predicts how the read margin of the bitcell degrades over many reads through random
telegraph noise, by the fast Monte Carlo of the RTN reliability chapter, section 4. The cell stores 0
on q, and it fails when the signed margin of the q0 lobe falls below zero on a read.

.. code-block:: none

   kelbit rtn build/cell.json --traps n:0.52,p:1.90 --disturbs 16,1e4,1e13

The result is the effective margin M(N) of equation 11 after N reads, in units of the margin's sigma,
and its loss against the first read. By default the normal margin of S1 is integrated out, which gives
M at the nominal bias, where no sampled cell fails (see `The integrated form`_).

Model
-----

The margin of a cell moves with the threshold shifts of its six devices through the linear model of
equation 5,

.. math::

   \Delta M = \sum_{i=1}^{6} a_i \, \Delta V_{\mathrm{TH},i},

where :math:`\Delta V_{\mathrm{TH},i}` raises the threshold magnitude of device *i* and :math:`a_i` is
in mV of margin per mV of threshold. The coefficients are fitted in ngspice at the bias of the study
(see `Coefficients`_). A trap of amplitude *A* in device *i* costs :math:`w = |a_i| A` of margin in
its bad state. The sign of :math:`a_i` only decides which charge state is the bad one, and since the
trap energies are symmetric about the Fermi level it does not change any distribution below.

The steps are those of the chapter.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Step
     - Drawn
     - Source or default
   * - S1
     - margin of each cell at the first read, normal
     - mean and sigma of the q0 lobe's signed margin from ``kelbit mc`` at the same corner and bias, or ``--margin MEAN,SIGMA``
   * - S2
     - trap count of each device, Poisson
     - the ``--traps`` mean of its type times the window ratio and its gate area over ``--trap-area`` (0.039 um2)
   * - S3
     - amplitude, exponential with mean :math:`\Lambda / (L W)`; :math:`\tau` log-uniform; :math:`E - E_F` uniform
     - ``--amplitude`` 0.04 mV um2; :math:`\tau` from the read pulse (``--pulse`` 1 ns) to 100 times the longest span :math:`N_{\max} T`; energy within :math:`\ln(N_{\max} / 10^{-3})` kT
   * - S4
     - state at the first read, bad with probability :math:`f_1`
     - equations 8 to 10
   * - S5
     - the heaviest set of traps, all good at the first read, whose joint bad state is seen in one read or more of N with at least the confidence
     - ``--confidence 0.5``, reads every ``--interval`` 1/30000 s (33.3 us)
   * - S6
     - the cell fails by read N when its margin less that set's loss is below zero
     - FBR(N) over ``--cells`` cells, ``--seed`` 1: the weighted mean of the normal tail (integrated form, 1e5 cells) or FBC(N) of drawn margins (sampled form, 1e6 cells)

The trap means typed with ``--traps`` were measured on a 40 nm array, the gate area of the devices they
are taken to count (``--trap-area``, that of a 0.30/0.13 um device) goes with them, and the amplitude
scale is a rough figure (:math:`q / C_{ox}` of a 0.039 um2 device is near 0.27 mV with the 2.24 nm oxide of the kit's lv models, and measured single-trap
shifts run a few times above it). All three are example inputs, and every report says so.

The default read interval is the chapter's, section 5: in a 1 MB array with 512 bits on a word line,
its word lines read evenly at 500 MHz, each cell is disturbed about 30000 times a second, so 1e13 reads
span 10.6 years.

Coefficients
------------

``kelbit.rtn.coefficients`` fits :math:`a_i` at the corner and bias of the study. The snm bench takes a
cell supply ``vcell`` (VDD of the cell and both bit lines) and a word-line level ``vwl``, both ``vdd``
unless set, so ``signoff``'s runs are unchanged. Each gate gets a series DC source that raises the
threshold magnitude by :math:`\Delta V_i`: an nmos gate sits :math:`\Delta V_i` below its net and a pmos
gate :math:`\Delta V_i` above it. The signed margin of the q0 lobe is simulated at shifts of 0, +-5,
+-10 and +-20 mV of one device at a time, and :math:`a_i` is the least-squares slope over the seven
points, with the rms residual of the line.

The second route reads back the delvto that the kit's mismatch sections drew for each device
(``@n.xdut.xpd1.nsg13_lv_nmos[delvto]`` and its kin) in 200 mismatch runs, and regresses the margin on
the six values with an intercept. On a lone device of each kind, +20 mV of delvto lowers the drain
current as +20 mV of the gate source does, so delvto counts as a rise of the threshold magnitude for
both kinds. The width, length and mobility draws of the kit enter the regression as noise, so only the
coefficients at least four standard errors from zero are compared, and they must agree within three
combined standard errors of the two routes.

.. list-table:: design/bitcell.json at tt, vcell = vwl = 1.2 V, margin_q0 217.663 mV (``python -m kelbit.rtn.coefficients design/bitcell.json --corner tt --vcell 1.2 --vwl 1.2 --samples 200 --seed 1 --workers 3``)
   :header-rows: 1

   * - Device
     - series :math:`a_i`
     - rms residual (mV)
     - regression :math:`a_i`
     - standard error
     - :math:`a_i` / error
   * - pg1
     - +0.4411
     - 0.0018
     - +0.4438
     - 0.0143
     - 31.0
   * - pu1
     - +0.0008
     - 0.0015
     - -0.0278
     - 0.0235
     - 1.2
   * - pd1
     - -0.3727
     - 0.0262
     - -0.3811
     - 0.0136
     - 28.1
   * - pu2
     - -0.1932
     - 0.0159
     - -0.1790
     - 0.0239
     - 7.5
   * - pd2
     - +0.4333
     - 0.0151
     - +0.4426
     - 0.0131
     - 33.9
   * - pg2
     - -0.0000
     - 0.0004
     - +0.0105
     - 0.0133
     - 0.8

The four qualifying coefficients agree, the largest gap being 0.71 combined standard errors (pd2). The
regression leaves a residual sigma of 3.74 mV. pu1 and pg2 do not qualify, so they have no second route.
On the side holding 0, :math:`a_{pd1} < 0` and :math:`a_{pg1} > 0`, as ``tests/test_coefficients.py``
holds. One combined shift of all six sources (numpy ``default_rng(1)``, 10 mV sigma each: pg1 +3.46,
pu1 +8.22, pd1 +3.30, pu2 -13.03, pd2 +9.05, pg2 +4.46 mV) simulates to 224.372 mV against 224.403 mV
from the linear model, 0.03 mV apart against a 1 mV tolerance.

Trap population
---------------

With :math:`E` in units of kT measured from the Fermi level, equation 8 gives the fraction of time a
trap spends in its bad state,

.. math::

   f_1 = \frac{\tau_1}{\tau_0 + \tau_1} = \frac{1}{1 + e^{E}}, \qquad f_0 = 1 - f_1,

and equation 10 gives :math:`\tau_0 = \tau (1 + e^{E})` and :math:`\tau_1 = \tau (1 + e^{-E})`.

Traps lie uniformly in a rectangle of the E against log tau plane. Its energy edge
:math:`E_b = \ln(N_{\max} / 10^{-3})` leaves a trap beyond it less than a 1e-3 chance of being seen
bad in :math:`N_{\max}` reads. A trap above the edge is bad at a read with probability below
:math:`e^{-E_b}`, and one below it starts good with a probability below the same figure. The trap
means of ``--traps`` count the traps of the measured window (``--window``, by default tau from 1 s to
1e4 s and :math:`|E| \le \ln 99`, where both states are seen at least 1 % of the time) on a device
of gate area :math:`A_t` (``--trap-area``). The trap count falls with the channel area, as in the
chapter, section 1, so the mean count of device *i* of type k is

.. math::

   \lambda_i = \lambda_k \, r \, \frac{W_i L_i}{A_t}, \qquad
   r = \frac{2 E_b \log_{10}(\tau_{\max} / \tau_{\min})}{2 E_w \log_{10}(\tau_{w,\max} / \tau_{w,\min})},

where r is the ratio of the rectangle's area to that of the window. A 0.30/0.13 um device has
:math:`W L = A_t` and keeps the window's count times r. At :math:`N_{\max} = 10^{13}` and the default
interval of 1/30000 s the rectangle spans 19.5 decades (1 ns to 3.3e10 s) and 36.8 kT a side,
:math:`r = 39.1`, and a cell of the design point holds 230 traps on average (the report of the first
run under `Results`_). The fast method, the integrated form and the Markov chain each draw the counts
with their own code, and ``tests/test_rtn_population.py`` holds all three to :math:`\lambda_i` with the
pull-downs at 0.30 and 0.60 um, and the wide pull-down to twice the traps of the narrow one. The tests
also hold the drawn population to these closed forms: the mean amplitude :math:`\Lambda / (L W)`, the
fraction that starts bad (one half, by symmetry) and the fraction above the Fermi level that starts bad,

.. math::

   \frac{1}{E_b} \int_0^{E_b} \frac{dE}{1 + e^{E}} = \frac{\ln 2 - \ln(1 + e^{-E_b})}{E_b}.

The last one is what catches an occupancy drawn the wrong way round, which the overall fraction
cannot see.

The chance of seeing a set
--------------------------

Reads come at :math:`t = 0, T, 2T, \ldots, (N-1) T`, and the first one is the reference. Traps are
frozen during a read. Equation 7 gives the transition probabilities of one trap over one interval,

.. math::

   P_{01}(T) = f_1 (1 - e^{-T/\tau}), \qquad P_{11}(T) = f_1 + f_0 e^{-T/\tau}.

**One trap.** Read by read the trap is a two-state Markov chain. From the good state it turns bad at
the next read with probability :math:`p = P_{01}(T)`, so the chance of seeing it bad at one read or
more of reads 2 to N is exactly

.. math::

   P = 1 - (1 - p)^{N-1}.

**A set.** For a set S of independent traps, all good at the first read, let

.. math::

   h(k) = \prod_{j \in S} P_{01,j}(kT), \qquad \rho = \prod_{j \in S} P_{11,j}(T).

:math:`h(k)` is the chance that the whole set is bad at read k + 1, and the chance that it is bad at
read k + 1 but was not at read k is :math:`h(k) - \rho \, h(k-1)`. Dividing by the chance
:math:`1 - h(k-1)` of not being bad at read k gives the hazard

.. math::

   r(k) = \frac{h(k) - \rho \, h(k-1)}{1 - h(k-1)},

and the chance of the set is taken as

.. math::

   P_S \approx 1 - \prod_{k=1}^{N-1} \bigl(1 - r(k)\bigr).

Three approximations are made.

1. The hazard at read k is taken as if the set's history before read k - 1 did not matter. For one
   trap this is exact, because :math:`r(k) = p` for every k. For a set, the joint state is a chain of
   :math:`2^{|S|}` states and having stayed out of the bad state for long makes a slow trap more
   likely to be good.
2. The hazard counts every run of reads in the joint bad state as a fresh chance. This overrates a set
   that mixes a slow trap with a fast one: while the slow trap is bad the fast one toggles in and out,
   and each return is counted again. A subset is always at least as likely as the whole set, so the
   chance used is the least of :math:`P` over the prefixes of the set in order of falling tau (the
   slowest trap alone, the two slowest, and so on up to the whole set). This brings the slow trap's
   own exact chance in as a ceiling.
3. The product over k is evaluated as a sum of :math:`\ln(1 - r(k))`, term by term up to k = 32 and
   beyond that by Simpson's rule in :math:`\ln k` over :math:`[32.5, N - 0.5]` with 8 nodes a decade.
   The cost is then the same for every N, and at N = 1000 it is within 1 % of the plain sum.

Against the exact joint chain of random sets of 2 to 5 traps, with tau from 1 ns to 100 NT and E from
-4 to 8 kT, at N = 16, 200 and 3000, the chance is off by 0.034 rms and 0.16 at most, and one set in
109 lands on the other side of 0.5 (``python -m kelbit.rtn.check --joint --seed 7``).

**A bound.** Every :math:`P_{01,j}(kT)` is at most :math:`P_{01,j}((N-1)T)`, and the chance of a union
of reads is at most the sum of their chances, so

.. math::

   P_S \le \sum_{k=1}^{N-1} h(k) \le (N-1) \prod_{j \in S} P_{01,j}((N-1) T).

A set can reach the confidence *c* only if its costs :math:`-\ln P_{01,j}((N-1)T)` add up to at most
:math:`\ln((N-1)/c)`. That is a knapsack constraint, and its fractional relaxation bounds the loss from
above.

The search
----------

The candidates of a cell are the traps that start good, have a weight above zero and alone reach the
confidence. S5 asks for the heaviest set of candidates whose chance reaches the confidence. Cells are
settled in this order.

1. A cell with a margin below zero fails at the first read, and one whose margin is at least the sum of
   the weights of all its good traps can never fail.
2. The fractional knapsack bound settles a cell whose margin it does not exceed, and the heaviest
   single candidate, whose chance is exact, fails a cell whose margin it exceeds.
3. A greedy set, built by adding candidates slowest first while the chance stays at the confidence,
   fails the cells whose margin it exceeds. Taken in that order each new trap is the fastest of its
   set, so only the whole set is a new prefix.
4. The rest are searched by branch and bound over the candidates sorted by weight, heaviest first,
   including before excluding, pruning with the fractional bound and stopping once a set heavier than
   the margin is found. A set that misses the confidence is not grown further. This is exact for the
   true chance, which can only fall as a trap joins a set, and the tests compare it with an exhaustive
   search on small cells. Each cell's search stops after ``--nodes`` nodes (20000). A cell that reaches
   the limit is counted as failing only if the heaviest set found exceeds its margin, and the number of
   such cells is reported at each N, so the FBC can be short by at most that number.

The worst-loss densities come from a full search, without a target, on the first ``--density`` cells
(1000), and each is fitted with a gamma distribution (location 0) over the cells that lose anything.

The integrated form
-------------------

At the nominal bias the first read alone fails 4.0e-67 of the cells (M = 216.098 / 12.514 = 17.27), so
no feasible number of sampled cells holds a fail. The integrated form keeps each cell's trap draw and its worst loss
:math:`L_c` from S5, and integrates the normal margin of S1 out,

.. math::

   \mathrm{FBR}(N) = \frac{1}{n} \sum_{c=1}^{n} w_c \, \Phi\!\left(\frac{L_c - \mu}{\sigma}\right),

summed as logarithms (``scipy.special.log_ndtr``), so that ratios far below 1e-300 stay finite. It is
the default of ``kelbit rtn`` (``--form integrated``, 1e5 cells). ``--form sampled`` draws a margin for
every cell and counts fails, as above (1e6 cells), and is what the Markov-chain check compares.

**Importance weights.** At the nominal bias the ratio is carried by the few cells with large losses,
because the normal tail grows about as :math:`e^{\theta L}` with :math:`\theta = \mu / \sigma^2`
(1.38 per mV at tt). A plain draw seldom reaches them. Only the amplitudes of the exposed traps can
change a loss: those that start good, sit on a device with a coefficient other than zero, and alone are
seen with the confidence at the largest N, which covers every candidate at a smaller N. Each exposed
trap of a cell holding K of them is drawn with chance min(1/2, 1/K) from a heavy exponential, and
otherwise from the stated one. The heavy mean weight on device i is
:math:`m_i / (1 - \theta m_i)`, with :math:`\theta m_i` capped at 0.9, or :math:`\mu - \sigma^2 / m_i`
where that is larger, which is the loss at which the integrand of a lone trap peaks. Each cell carries
the product :math:`w_c` of the density ratios p/q of its exposed traps, so the weighted mean is
unbiased. The ratio of a mixture is at most 1 / (1 - share), so :math:`w_c` is at most 4 (at K = 2) whatever
the trap count. The report gives the heavy means, the mean weight (expected 1) and the weighted amplitude
mean of every device against its closed form.

**The bracket.** A full search costs about 2 ms a cell at 1e13 reads (see `Benchmark`_), so most cells
keep bounds. Each loss is bracketed by the heaviest lone candidate below and the fractional knapsack bound
above, which brackets FBR. Cells are then searched in full, widest contribution first, in rounds, until
M is bracketed within ``--tolerance`` (0.005 sigma) of the middle. Each round takes as many cells as
would close the bracket if each came out at its upper bound, and at least 256, doubling from round to
round, and searched 4096 at a time (``fast.SEARCH_CHUNK``) to bound the memory that the terms of
equation 7 take. A cell that reaches the node limit keeps the best set found below and its bound above, and the
report says where the bracket stays wider than the tolerance. M is taken at the middle of the bracket
of FBR. Its standard error comes from the spread of the weighted contributions.

**M(N).** At N = 1 no trap has moved, so M(1) = mu / sigma exactly. The loss
:math:`\Delta M = M(1) - M(N)` is given in sigma and, times sigma, in mV. A straight line through M
against :math:`\log_{10} N` at the values of N above 1 gives the slope a decade and its rms residual
(``margin.png``). The sampled form gives M(N) from FBC(N) over the cells, and where no cell or every
cell fails it says that equation 11 gives no M.

**The Monte Carlo interval.** The mean and sigma of S1 are estimates from the n samples of a ``kelbit
mc`` run, and at the nominal bias their error moves M far more than the telegraph noise does. The
command names the summary it read (its path from the project root, the seeds and the sample count) and
gives beside each M(N) the interval that this sampling leaves. The mean is taken from 1.96 standard
errors (sigma over the square root of n) below the estimate to as many above it, and the sigma over its
95 % interval from the chi-square distribution with n - 1 degrees of freedom. M(N) is evaluated at the
four corners of that rectangle, and the least and the greatest are reported. A cell's losses in mV do
not depend on the mean and sigma, so the integrated form evaluates the corners on the same weighted
draw, carrying each cell's bracket over and bracketing M within 0.05 sigma there, a small part of the
interval's width. At the nominal bias this takes a few seconds. The sampled form runs its cells again at
each corner from the same seed, which draws the same normal deviates and the same traps, so its draw
and search take five times as long. It skips the corners where no N gives an M. A corner at which equation 11 gives no
M leaves the interval out at that N, and the report says so. A margin typed with ``--margin`` has no
sample count, so it gets no interval. The standard error printed beside M covers the trap draw only.

At N = 1, M is mu / sigma, and :math:`\sqrt{n}\,M` of a normal sample follows the noncentral t
distribution with n - 1 degrees of freedom, which gives an exact interval. The rectangle of two 95 %
intervals holds the true pair with a chance of at least 90 %, and because M moves mostly with the sigma,
the interval of M is close to a 95 % one, a little wider than the exact one.

.. list-table:: The interval of M(1) for the 40 samples of ``tests/cases/margin_q0_tt.csv`` (seeds 11 to 50, M(1) = 17.269), ``tests/test_rtn_sampling.py``
   :header-rows: 1

   * - Method
     - interval of M(1)
     - width
   * - the corners, as reported
     - 13.21 to 21.46
     - 8.25
   * - noncentral t, exact for normal samples
     - 13.44 to 21.09
     - 7.66
   * - percentile bootstrap, 4000 resamples, numpy seed 7
     - 14.74 to 21.81
     - 7.06

The test holds the reported width within a factor of 0.75 to 1.33 of the bootstrap's, and within 1.00
to 1.15 of the exact one. The bootstrap sits higher, because the sigma of a resample runs low on
average, and these samples have lighter tails than a normal (excess kurtosis -0.55), which narrows its
spread.

.. list-table:: ``tests/test_rtn_integrated.py``
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Figures
   * - the second review's case 2: mu 170 mV, sigma 14 mV, one trap a cell whose loss is exponential with a 2 mV mean, 1e5 cells (numpy seed 11)
     - M by quadrature 10.6960, weighted draw 10.6953 (-0.0008), plain draw 11.5227 (+0.83), no traps 12.1429; the test holds the weighted draw within 0.05 of the quadrature, and the plain draw more than 0.3 above it
   * - the sampled form's own cells (6000, margin 17 mV, sigma 10 mV, N = 16 and 1e4)
     - FBR within 1 % of the mean of the normal tail over the fully searched losses; the sampled count within 4 binomial sigma of its sum
   * - independent draws at the accelerated setting of the Markov check (20000 cells each)
     - FBC and its increase over the first read within 4 binomial sigma of the integrated FBR at N = 16 and 1e4
   * - the bracket (3000 cells, margin 60 mV, sigma 10 mV, N = 1e4)
     - holds the fully searched ratio at tolerances 0.05 and 0.005, within the tolerance, with more cells searched at the tighter one
   * - two cells in either order, one with a wide bracket
     - the wide one is searched first and the bracket closes after one search

Equation 11
-----------

A fail-bit ratio is turned into the effective margin M in sigma by inverting equation 11 as
:math:`M=\Phi^{-1}(1-\mathrm{FBR})`. ``kelbit.rtn.margin`` takes the ratio as a number (``margin``), as
fail bits over cells (``margin_from_counts``) or as text in either form, such as ``3.2e-5`` or
``17/40000`` (``read``). A ratio above one half gives a negative M. Ratios below the normal doubles (M
above about 37.5) are inverted in log form by ``margin_from_log``, which stays finite for a log ratio of
-1e4 (M = 141.4), and text is always read through the log of the exact decimal.

A ratio of exactly 0 or 1 or outside that range, nan, inf, a bool or other non-number, a log ratio of 0
or above, negative, fractional or bool counts, more fails than cells, no cells and unreadable text all
raise ``MarginError``, so no infinite or nan M is ever returned.

The round trip is checked against ``tests/cases/margin_round_trip.csv``, which its generator writes with
mpmath at 60 digits for 82 margins from 0 to 38 (three ratios below 1e-300). Every error in M must stay
below 1e-9, and the table must match its generator byte for byte. With scipy 1.17, the worst errors
over the table, in the log and the plain form together, as printed by ``python -m pytest -q -s
tests/test_rtn_margin.py -k printed`` on 2026-12-24, were:

==================  ===========  ===============
Direction           Worst error  At M
==================  ===========  ===============
ratio to M          7.1e-15      37.9, log form
M to ratio          4.8e-15      23.5, log form
==================  ===========  ===============

Output
------

``kelbit rtn`` writes to ``build/rtn/`` (``-o``), each file naming the command that made it. A run
writes into ``build/rtn.partial/`` beside it, which is moved in place of the output folder only when
the run succeeds, so a run that fails or is stopped leaves the last results as they were. An output
folder that holds files of another command is refused. ``python -m kelbit.rtn.coefficients`` does the
same with ``build/coefficients/``, and a fit whose two routes disagree stays in its partial folder.
A second run into the same output folder is refused while the first one runs. SIGINT, SIGTERM or
SIGHUP ends the ngspice runs of the fit (and of ``kelbit mc`` when it runs), prints one line and exits
with 128 plus the signal's number.
Every plot is titled with the design point and its sizes, the corner, the cell supply and the word
line.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - File
     - Contents
   * - ``rtn.json``
     - every input, the coefficients and their source, the margin with its summary, seeds and sample count (``margin``), the Monte Carlo interval with M(N) at each of its corners (``mc_interval``), the trap population drawn against its closed form, M(N) with its bracket, standard error, loss against the first read and Monte Carlo interval (``margin_n``, ``mc_low`` and ``mc_high``), the straight-line fit of M against log N (``trend``), FBC(N) with the cells settled at each stage in the sampled form, the heavy means and mean weight in the integrated form, and the worst-loss densities with their gamma fits
   * - ``report.md``
     - the same as tables, every path in it relative to the project root
   * - ``margin.png``
     - M against log10 N with the straight line through the values of N above 1, in sigma and in mV, and the Monte Carlo interval at the first and the last N in the legend
   * - ``densities.png``
     - the worst-loss histogram at each N of the cells among the first ``--density`` that lose anything, one panel above the other on one axis in sigma with mV on the top axis, with its gamma fit
   * - ``fbc.png``
     - FBC against N, in the sampled form
   * - ``coefficients.json``
     - the fit of the run, unless ``--coefficients`` gave one
   * - ``mc/``
     - the ``kelbit mc`` run of 40 samples (seeds 11 to 50) at the corner and bias, when no summary of this cell at this bias was found

Bad input ends the command with one line and exit code 1: a malformed ``--traps``, an N below 1, a
trap area, interval or tolerance that is not a number above 0, a missing or garbled cell file, mc
summary or coefficients file, a summary or fit made for other sizes or another bias, a sigma of 0, a
summary point without a whole first seed, run count and sample count or with fewer than 2 samples, an
output folder that cannot be written (one under a file, say), and in the integrated form a margin so far
below zero that the weighted ratio reaches 1. A stored ``build/mc/summary.json`` that fails these
checks is not refused but run again, as one at another bias is. An unknown ``--form`` is refused by the
argument parser with exit code 2. The worst-loss densities of both forms come from the first 1000 cells of a plain draw
at the seed, the same cells in both, because the weighted cells lean towards large amplitudes.

Results
-------

``make rtn`` runs the command as typed at the top on the design point, in the integrated form on 1e5
cells at the default interval of 1/30000 s, with the q0 lobe of ``make mc`` at tt and 1.2 V (mean
216.10 mV, sigma 12.51 mV over seeds 11 to 50) and the coefficients fitted in the run (pg1 +0.4411, pd1
-0.3727, pu2 -0.1932, pd2 +0.4333, the others below 0.001). The figures below come from that command
with an output folder and three ngspice workers added, ``kelbit rtn design/bitcell.json --traps
n:0.52,p:1.90 --disturbs 16,1e4,1e13 --workers 3 -o build/rtn_nominal``, run on
three cores with the mc summary already made. It took 65 s, most of it on one core, and at most
1.6 GB. The same command without ``-o``, run after ``kelbit mc design/bitcell.json --runs 40 --seed 11
--corners tt --workers 3`` (the tt samples of ``make mc``), gave every figure of the table again to the
last digit together with the Monte Carlo interval of M, which took a few seconds of its 53 s.

.. list-table:: design/bitcell.json at tt, 1.2 V, reads every 1/30000 s
   :header-rows: 1

   * - N
     - FBR
     - M (sigma)
     - Monte Carlo 95 % interval of M
     - bracket (sigma)
     - standard error of the trap draw (sigma)
     - Delta M (sigma)
     - Delta M (mV)
     - cells searched
   * - 1
     - 4.031e-67
     - 17.2689
     - 13.21 to 21.46
     - exact
     - 0
     - 0
     - 0
     - 0
   * - 16
     - 1.044e-66
     - 17.2139
     - 13.18 to 21.33
     - 17.2095 to 17.2186
     - 0.0007
     - 0.0550
     - 0.689
     - 1189
   * - 1e4
     - 5.929e-66
     - 17.1131
     - 13.12 to 21.17
     - 17.1085 to 17.1181
     - 0.0015
     - 0.1559
     - 1.951
     - 16841
   * - 1e13
     - 9.632e-64
     - 16.8140
     - 12.93 to 20.74
     - 16.8095 to 16.8189
     - 0.0044
     - 0.4549
     - 5.693
     - 11222

The half-width of the interval, about 4 sigma, is some nine times the loss at 1e13, so with 40
samples M itself is known far less well than its loss against the first read, which is taken at the
same margin. A second set of
samples, seeds 500 to 539 (``kelbit mc design/bitcell.json --runs 40 --seed 500 --corners tt --workers 3 -o
build/mc_seed500``, then ``kelbit rtn design/bitcell.json --traps n:0.52,p:1.90 --disturbs 16,1e4,1e13
--workers 3 --mc build/mc_seed500/summary.json --coefficients build/rtn/coefficients.json -o
build/rtn_seed500``), gave a mean of 221.33 mV and a sigma of 14.92 mV, M(1) = 14.83 (11.31 to 18.49)
and M(1e13) = 14.50 (11.09 to 17.99), a loss of 0.33 sigma (4.95 mV). Each seed set's M lies within
the other's interval.

M falls 0.0337 sigma (0.422 mV) a decade of N, with an rms residual of 0.0027 sigma about the straight
line. The heavy means were pg1 1.204, pd1 0.809, pu2 0.273 and pd2 1.149 mV, and the mean weight 1.0002.
No cell reached the node limit. A cell held 230.2 traps on average against 230.1 expected. The worst
losses of the first 1000 cells of the plain draw are these.

.. list-table:: Worst-loss densities of the same run
   :header-rows: 1

   * - N
     - cells losing nothing
     - mean worst loss (mV)
     - largest (mV)
     - gamma shape
     - gamma mean over sigma
   * - 16
     - 68
     - 0.403
     - 3.22
     - 0.48
     - 0.035
   * - 1e4
     - 0
     - 1.239
     - 4.39
     - 2.35
     - 0.099
   * - 1e13
     - 0
     - 3.831
     - 9.41
     - 9.37
     - 0.306

At 30000 reads a second, N = 1e13 is 10.6 years, the span over which the chapter, section 5, puts the
loss of its 40 nm array near 0.25 sigma. Here the loss in M at 1e13 is 0.45 sigma (5.7 mV), close to
twice that, and the mean worst loss of a cell is 0.31 sigma. At the nominal bias the fail-bit ratio is
carried by the few cells with the largest losses, since the normal tail there grows about as
:math:`e^{\theta L}` with :math:`\theta` = 1.38 per mV, so M falls with the upper tail of the loss
density, not its mean. The chapter's M(N) comes from accelerated arrays, with M near 1 to 2, and there
the loss follows the mean more closely: the accelerated runs below lose 0.31 to 0.32 sigma at 1e13.
The densities take the gamma shapes of the chapter's section 5, their mode moving up with N. All these
figures depend on the example trap inputs and are no prediction for the kit.

Against the earlier default of 1 us, the rectangle is 1.5 decades longer at the same :math:`N_{\max}`,
so a cell holds 230 traps in place of 212, and traps 33 times slower are seen within the same N
reads. The loss at 1e13 rose from 0.43 to 0.45 sigma and the slope from 0.0333 to 0.0337 sigma a
decade.

``kelbit size cell --vdd 1.2 --corners tt,ff,ss,fs,sf --objective area`` (four workers, 154 trials)
chose the committed sizes again (every device 0.300/0.130 um, 3.7944 um2), as did the same command with
eight workers after the changes of this section. ``kelbit rtn build/cell.json --traps n:0.52,p:1.90 --disturbs 16,1e4,1e13
--workers 3 -o build/rtn_sizer`` on its stored output gave the figures above to the last
digit (61 s).

Two runs at an accelerated bias, cell supply 0.95 V and word line 1.32 V, on 1e5 cells each, took the
q0 lobe from ``kelbit mc`` at that bias (28.96 mV, sigma 12.62 mV, which the integrated run made in its
own ``mc`` folder and the sampled run read with ``--mc``) and fitted the coefficients there (pg1 +0.426,
pd1 -0.413, pd2 +0.380, pu2 -0.207). Both ran on three cores.

.. list-table:: design/bitcell.json at tt, cell supply 0.95 V, word line 1.32 V, reads every 1/30000 s
   :header-rows: 1

   * - Run
     - M(1)
     - M(16)
     - M(1e4)
     - M(1e13)
     - Delta M at 1e13 (sigma, mV)
     - slope a decade (sigma)
     - Monte Carlo 95 % interval of M(1) and M(1e13)
   * - ``kelbit rtn design/bitcell.json --traps n:0.52,p:1.90 --disturbs 16,1e4,1e13 --vcell 0.95 --vwl 1.32 --cells 1e5 --form sampled --mc build/rtn_accel_int/mc/summary.json --workers 3 -o build/rtn_accel``, FBC 1075, 1162, 1408, 2391
     - 2.2991
     - 2.2695
     - 2.1951
     - 1.9790
     - 0.3201, 4.039
     - -0.0245
     - 1.54 to 3.22, 1.30 to 2.81
   * - ``kelbit rtn design/bitcell.json --traps n:0.52,p:1.90 --disturbs 16,1e4,1e13 --vcell 0.95 --vwl 1.32 --workers 3 -o build/rtn_accel_int``, integrated, FBR 1.085e-2, 1.180e-2, 1.404e-2, 2.366e-2
     - 2.2955
     - 2.2637
     - 2.1962
     - 1.9834
     - 0.3120, 3.937
     - -0.0237
     - 1.55 to 3.18, 1.31 to 2.79

The two forms agree within the binomial scatter of the sampled count (1075 fails against the 1085
that the normal tail gives at N = 1). Here most fails come from cells whose margin is already small, so
Delta M at 1e13 is close to the mean worst loss (0.305 sigma). The integrated form is the slow one at
this bias: a cell's bracket matters wherever its margin is, so it searched 47349 of the cells at 1e4
and 86241 at 1e13, and the run took 4.8 min (10 s of them in its mc run and 6 s in the fit), most of it
on one core, at most 1.7 GB, against 13 s for the sampled form. The intervals come from the same two
commands run again, which gave the same M to the last digit, in 4.4 min for the integrated form and
28 s for the sampled form, which runs its cells again at each corner. The bias of the margin study is
chosen later.

The Markov-chain check
----------------------

``kelbit.rtn.markov`` is a separate run built on equation 7. It draws its own cells and traps from the
same stated distributions with its own code and seed stream (the seed mixed with a fixed word), steps
every trap through its chain read by read (a trap's wait to its next flip is drawn as a whole number of
reads, which is the same chain), and records the first read at which the margin less the loss falls
below zero. A trap that turns good gives its weight back. Cells with a negative margin fail at the
first read, and cells that cannot fail with every trap bad are settled without stepping.

The check runs at an accelerated setting: margin 17 mV with a sigma of 10 mV (mean over sigma 1.7,
4.5 % failing at the first read), the devices at 0.30/0.13 um with coefficients pg1 +0.44, pu1 0, pd1
-0.37, pu2 -0.19, pd2 +0.43 and pg2 0 (the fit below, rounded), the example trap inputs, reads every
1 us (set by the check itself, not taken from the command's default) and the rectangle of
:math:`N_{\max} = 10^4`, 46.4 traps a cell, 40000 cells a method. ``--pd W`` widens both pull-downs to W um and
``--trap-area`` sets :math:`A_t`, the rest staying as they are.

.. list-table:: Fail-bit counts of 40000 cells a method (``python -m kelbit.rtn.check --cells 40000 --seed 1``, 2026-12-25, commit e873ddd)
   :header-rows: 1

   * - N
     - FBC fast
     - FBC Markov
     - ratio
     - increase fast
     - increase Markov
     - ratio
     - Markov on the fast cells, FBC
     - increase
   * - 1
     - 1715
     - 1774
     - 0.967
     -
     -
     -
     - 1715
     -
   * - 16
     - 1829
     - 1897
     - 0.964
     - 114
     - 123
     - 0.927
     - 1845
     - 130
   * - 1000
     - 2028
     - 2075
     - 0.977
     - 313
     - 301
     - 1.040
     - 2039
     - 324
   * - 10000
     - 2155
     - 2194
     - 0.982
     - 440
     - 420
     - 1.048
     - 2163
     - 448

The plan asks for agreement within a factor of 2 on the count and on its increase over the first read
at N = 16, 1e3 and 1e4, with an increase of at least 50 bits in the chain at 1e4, and
``tests/test_rtn_check.py`` holds those at this seed. The same command at seeds 2, 3 and 4 gives
increase ratios of 0.88 to 1.19 and count ratios of 0.96 to 1.05 over the three N. The fast method takes
0.6 s and the chain 8 s for the 40000 cells of this check on one core.

A run of the chain on the fast method's own cells is kept as a diagnostic of S5 and S6 alone. Note that
a fault that swaps the occupancy everywhere in the fast method (in S4 and in the chance alike) leaves it
in agreement with the chain, since with energies symmetric about the Fermi level it only relabels the
traps. The diagnostic on the same cells and the population test both catch it.

With the trap count scaled by the gate area, a wider pull-down holds more traps of smaller amplitude,
and the fail-bit increase stays near that of the design point. The table gives the increase over the
first read at N = 1e4 of the check's 40000 cells a method, from ``python -m kelbit.rtn.check --cells
40000 --seed 1`` with nothing, ``--pd 0.45`` or ``--pd 0.6`` added, run on 2026-12-25 at commit e873ddd
(7 to 8 s each on two cores). The first-read counts (1715 fast, 1774 Markov) are the same in all three
runs. The figures from before the trap count scaled with the gate area are not given, because the
script that made them from the package of commit 9428344 was not kept.

.. list-table:: Fail-bit increase at N = 1e4 against the pull-down width, the other devices 0.30/0.13 um
   :header-rows: 1

   * - Pull-downs (um)
     - traps a cell
     - fast
     - Markov
   * - 0.30/0.13 (design/bitcell.json)
     - 46.4
     - 440
     - 420
   * - 0.45/0.13
     - 50.5
     - 421
     - 380
   * - 0.60/0.13
     - 54.6
     - 422
     - 383

Both methods move together, and the ratio of their increases stays between 0.93 and 1.11 at every N of
the three runs.

Trap counter
------------

``kelbit.rtn.counter.count`` finds the number of traps in one device from its sampled effective
threshold (equation 3, in mV) by the simple algorithm of the chapter, section 2. The samples are
sorted, the gaps between neighbours wider than the threshold (0.5 mV unless set) are counted as *m*,
and :math:`n = \lceil \log_2 (m + 1) \rceil` (equation 4). The result also holds the samples either
side of each gap and the mean level between gaps. ``CounterError`` is raised for an empty or
one-sample waveform, a sample that is not a finite real number, a threshold that is not a positive
finite number and a constant waveform. A real reading always carries noise, so a stuck one is refused
rather than counted as 0 traps.

``telegraph`` draws waveforms with a known trap count. Each trap is a two-state Markov chain that
starts bad with probability :math:`\tau_1 / (\tau_0 + \tau_1)` (equation 2) and changes state between
samples with the chances of equation 7. The amplitudes of the bad traps add (equation 6), and white
Gaussian noise of the stated sigma is added to the sum.

Equation 4 is exact only when every sum of amplitudes is a level of its own, at least one threshold
from its neighbours. Equal amplitudes share levels, so three 1 mV traps give *m* = 3 and *n* = 2, and
a trap below the threshold is not seen. The cases below are those of ``tests/test_rtn_counter.py``
(``build/venv/bin/python -m pytest -q tests/test_rtn_counter.py``, 75 passed and 1 expected failure),
with 1e4 samples 1 us apart and 0.05 mV of noise unless noted.

========================================  =====  ====  =========  ============
Amplitudes (mV)                           Traps  *m*   Counted n  Expected n
========================================  =====  ====  =========  ============
none                                      0      0     0          0
1                                         1      1     1          1
1, 2                                      2      3     2          2
1, 2, 4                                   3      7     3          3
1, 2, 4, 8                                4      15    4          4
0.51 at 0.5 mV threshold, no noise        1      1     1          1
0.49 at 0.5 mV threshold, no noise        1      0     0          0
2.01 at 2 mV threshold, no noise          1      1     1          1
1.99 at 2 mV threshold, no noise          1      0     0          0
1, 1                                      2      2     2          2
1, 1, 1 (expected failure)                3      3     2          3
1, 2, no noise (levels 0, 1, 2, 3 mV)     2      3     2          2
========================================  =====  ====  =========  ============

Benchmark
---------

``make rtn-bench`` runs ``python -m kelbit.rtn.bench`` in one process pinned to one core, with one
thread for numpy: the sampled form at a nominal and an accelerated margin, and the integrated form at
the nominal margin, each on 1e6 cells at N = 16, 1e4 and 1e13, with the coefficients, trap inputs and
1 us read interval of the check and the rectangle of :math:`N_{\max} = 10^{13}` (212 traps a cell); then
the Markov chain of the check and the sampled form on the check's own setting to N = 1e4. It is a
benchmark, not a test. It was not re-run when the command's default interval became 1/30000 s and the
trap count came to scale with the gate area, as neither changes its setting, whose devices are all
0.30/0.13 um. The figures
below come from two runs on 2026-12-24, ``--parts sampled --cpu 2`` and ``--parts integrated,markov
--cpu 7`` (``--cells 1000000 --seed 1``), while other runs took other cores of the machine.

.. list-table:: ``python -m kelbit.rtn.bench --cells 1000000 --seed 1``, seconds on one core
   :header-rows: 1

   * - Form, margin (mV)
     - draw
     - N = 16
     - N = 1e4
     - N = 1e13
     - total
     - cells a second
     - result at 16, 1e4, 1e13
     - searched at 16, 1e4, 1e13
   * - sampled, 216.1, sigma 12.5
     - 15.6
     - 0.0
     - 0.0
     - 0.0
     - 15.7
     - 63860
     - FBC 0, 0, 0
     - 0, 0, 0
   * - sampled, 17, sigma 10
     - 16.9
     - 1.4
     - 2.1
     - 16.0
     - 36.5
     - 27394
     - FBC 47374, 55191, 91092
     - 214, 1461, 8522
   * - integrated, 216.1, sigma 12.5
     - 44.6
     - 2.0
     - 45.7
     - 280.5
     - 372.9
     - 2682
     - M 17.2478, 17.1550, 16.8607
     - 950, 136479, 130010

The plan's budget, 1e6 cells at three N in under two minutes on one core, is for the sampled form, and
it is met at both margins. At the nominal margin every cell is settled by the sum of its good traps'
weights, and the time goes to drawing 2.1e8 traps. At the accelerated margin the first descent of the
branch and bound runs on all open cells at once, heaviest trap first, and settles most cells that the
bulk bounds leave; 8522 cells are searched one by one at 1e13.

The integrated form takes 6.2 minutes for 1e6 cells, three times the budget. It searches about one cell in
seven in full at 1e4 and 1e13, some 2 ms a cell in the Python branch and bound, because at the nominal
bias a cell's term grows as :math:`e^{\theta L}` (:math:`\theta` = 1.38 per mV) and the bracket of a
loss, between the heaviest lone candidate and the fractional knapsack bound, spans a factor of several
in the term; the share of cells that must be searched to bring M within 0.005 sigma stays about the same
as the cells grow. Its default of 1e5 cells, which the plan sets for the integrated form, took 45.5 s
(``--cells 100000 --parts integrated --cpu 2``, M 17.2482, 17.1608, 16.8636). At an accelerated bias it
is slower still (see `Results`_), and the sampled form is the one to use there.

.. list-table:: The Markov chain against the sampled form on the check's setting, 1e6 cells each, to N = 1e4 (same run)
   :header-rows: 1

   * - Method
     - draw (s)
     - settle or step (s)
     - total (s)
     - cells a second
     - cells stepped or searched
     - FBC at 1e4
   * - Markov chain
     - 4.5
     - 110.1
     - 114.6
     - 8729
     - 56235
     - 55152
   * - sampled form
     - 2.5
     - 0.7
     - 3.2
     - 316969
     - 1374
     - 55361

The chain steps only the cells that can fail at all (those with a margin above zero that their good
traps could overcome, 5.6 % of them), some 2 ms a stepped cell, and the sampled form settles 36 times
as many cells a second. The two fail counts differ by 0.4 %.

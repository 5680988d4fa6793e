RTN read-margin engine
======================

``kelbit rtn`` predicts how the read margin of the bitcell degrades over many reads through random
telegraph noise, by the fast Monte Carlo of the RTN reliability chapter, section 4. The cell stores 0
on q, and it fails when the signed margin of the q0 lobe falls below zero on a read.

.. code-block:: none

   kelbit rtn build/cell.json --traps n:0.52,p:1.90 --disturbs 16,1e4,1e13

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
     - the ``--traps`` mean of its type times the window ratio
   * - S3
     - amplitude, exponential with mean :math:`\Lambda / (L W)`; :math:`\tau` log-uniform; :math:`E - E_F` uniform
     - ``--amplitude`` 0.04 mV um2; :math:`\tau` from the read pulse (``--pulse`` 1 ns) to 100 times the longest span :math:`N_{\max} T`; energy within :math:`\ln(N_{\max} / 10^{-3})` kT
   * - S4
     - state at the first read, bad with probability :math:`f_1`
     - equations 8 to 10
   * - S5
     - the heaviest set of traps, all good at the first read, whose joint bad state is seen in one read or more of N with at least the confidence
     - ``--confidence 0.5``, reads every ``--interval`` 1 us
   * - S6
     - the cell fails by read N when its margin less that set's loss is below zero
     - FBC(N) over ``--cells`` 1e6 cells, ``--seed`` 1

The trap means typed with ``--traps`` were measured on a 40 nm array and the amplitude scale is a
rough figure (:math:`q / C_{ox}` of a 0.039 um2 device is near 0.27 mV with the 2.24 nm oxide of the kit's lv models, and measured single-trap
shifts run a few times above it). Both are example inputs, and every report says so.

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
1e4 s and :math:`|E| \le \ln 99`, where both states are seen at least 1 % of the time), so the mean
count a device is that mean times the ratio of the two areas,

.. math::

   r = \frac{2 E_b \log_{10}(\tau_{\max} / \tau_{\min})}{2 E_w \log_{10}(\tau_{w,\max} / \tau_{w,\min})}.

At :math:`N_{\max} = 10^{13}` and a 1 us interval the rectangle spans 18 decades and 36.8 kT a side,
:math:`r = 36.1`, and a cell holds 212 traps on average. The tests hold the drawn population to these
closed forms: the mean count a device, the mean amplitude :math:`\Lambda / (L W)`, the fraction that
starts bad (one half, by symmetry) and the fraction above the Fermi level that starts bad,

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

Output
------

``kelbit rtn`` writes to ``build/rtn/`` (``-o``), each file naming the command that made it.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - File
     - Contents
   * - ``rtn.json``
     - every input, the coefficients and their source, the margin and its source, the trap population drawn against its closed form, FBC(N) with the cells settled at each stage and those at the node limit, and the worst-loss densities with their gamma fits
   * - ``report.md``
     - the same as tables
   * - ``densities.png``
     - the worst-loss histogram at each N, normalised by the margin's sigma, with its gamma fit
   * - ``fbc.png``
     - FBC against N
   * - ``coefficients.json``
     - the fit of the run, unless ``--coefficients`` gave one
   * - ``mc/``
     - the ``kelbit mc`` run of 40 samples (seeds 11 to 50) at the corner and bias, when no summary of this cell at this bias was found

Bad input ends the command with a message and exit code 1: a malformed ``--traps``, an N below 1, a
missing or garbled cell file, mc summary or coefficients file, a summary or fit made for other sizes or
another bias, and a sigma of 0.

At the nominal bias no cell fails in any feasible sampled run, since the first read is expected to fail
about 1e-61 of the cells. The command says so and names the pending rows of the integrated form,
``kelbit:rtn:fast`` and ``kelbit:rtn:fast:nominal_tail``.

Results
-------

``make rtn`` runs the command as typed at the top on the design point, with the q0 lobe of ``make mc``
at tt and 1.2 V (mean 216.10 mV, sigma 12.51 mV over seeds 11 to 50) and the coefficients fitted in the
run. No cell of the 1e6 fails. The worst losses of the first 1000 cells are these.

.. list-table:: design/bitcell.json at tt, 1.2 V (``kelbit rtn design/bitcell.json --traps n:0.52,p:1.90 --disturbs 16,1e4,1e13``)
   :header-rows: 1

   * - N
     - cells losing nothing
     - mean worst loss (mV)
     - largest (mV)
     - gamma shape
     - gamma mean over sigma
     - candidates a cell
   * - 16
     - 179
     - 0.284
     - 3.35
     - 0.36
     - 0.028
     - 1.76
   * - 1e4
     - 1
     - 0.999
     - 4.97
     - 1.62
     - 0.080
     - 7.62
   * - 1e13
     - 0
     - 3.530
     - 8.34
     - 8.89
     - 0.282
     - 46.12

The same command on ``build/cell.json``, the output of ``kelbit size``, gives the same figures, since the
sizer's point is the committed one. With the example trap inputs the mean loss at 1e13 reads, 0.28 of
the lobe's sigma, lies near the chapter's 0.25 sigma, and the densities take the gamma shapes of its
section 5, their mode moving up with N. These depend on the example inputs and are no prediction for
the kit.

A run at an accelerated bias, ``kelbit rtn design/bitcell.json --traps n:0.52,p:1.90 --disturbs
16,1e4,1e13 --vcell 0.95 --vwl 1.32 --cells 1e5 -o build/rtn_accel``, ran ``kelbit mc`` at that bias
(q0 lobe 28.96 mV, sigma 12.62 mV), fitted the coefficients there (pg1 +0.426, pd1 -0.413, pd2 +0.380,
pu2 -0.207) and gave FBC 1125, 1196, 1372 and 2272 of 1e5 cells at N = 1, 16, 1e4 and 1e13. The bias of
the margin study is chosen later.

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
-0.37, pu2 -0.19, pd2 +0.43 and pg2 0 (the fit below, rounded), the example trap inputs, and the rectangle of
:math:`N_{\max} = 10^4`, 40000 cells a method.

.. list-table:: Fail-bit counts of 40000 cells a method (``python -m kelbit.rtn.check --cells 40000 --seed 1``)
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

Benchmark
---------

``make rtn-bench`` runs the sampled form on 1e6 cells at N = 16, 1e4 and 1e13 in one process and one
thread, with the coefficients of the check and the rectangle of :math:`N_{\max} = 10^{13}` (212 traps a
cell). It is a benchmark, not a test.

.. list-table:: ``python -m kelbit.rtn.bench --cells 1000000 --seed 1``, seconds on one core of this machine
   :header-rows: 1

   * - Margin (mV)
     - draw
     - N = 16
     - N = 1e4
     - N = 1e13
     - total
     - cells a second
     - FBC at 16, 1e4, 1e13
     - searched at 16, 1e4, 1e13
   * - 216.1, sigma 12.5
     - 26.0
     - 0.0
     - 0.0
     - 0.0
     - 26.0
     - 38507
     - 0, 0, 0
     - 0, 0, 0
   * - 17, sigma 10
     - 31.0
     - 6.3
     - 9.7
     - 86.4
     - 133.4
     - 7495
     - 47374, 55191, 91092
     - 261, 2834, 22106

The plan's budget is 1e6 cells at three N in under two minutes on one core. The nominal margin meets it,
since every cell is settled by the sum of its good traps' weights and the time goes to drawing 2.1e8
traps. The accelerated margin misses it by 13 s: at 1e13 some 2.2 % of the cells are left to the
branch and bound after the bulk bounds, and each takes about 4 ms in Python, more than 80 % of them
failing once the first, heaviest-first descent of the search is made. A bulk lower bound built heaviest
first would settle most of them, but it needs the least chance over every prefix of each set, which the
slowest-first greedy set avoids.

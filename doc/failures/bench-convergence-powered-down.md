# Whole-channel runs stopped 1.4 ns after the start

Two whole-channel runs stopped at about 1.4 ns, while en was still low, with
"Timestep too small" (trouble with node ven#branch, and xdut.en_a):

- wake at ss_cold with KLU (`.option klu`) set in the channel fixture and the
  12/1.5 mirror units. KLU had run the whole-channel decks about a fifth
  faster at tt with the same codes (convert 523, conv8 zero code 29, one
  pedestal sample 35, the wake bench's eight codes). A copy of the run deck
  without KLU went on; a copy with KLU and the earlier clock stopped too.
- conv8 at ss_hot without KLU, after the cancel sink's source resistor grew
  from 12 to 18 um. Its operating point had needed gmin stepping ("Dynamic gmin
  stepping failed"). Copies of the run deck with itl4=100, method=gear,
  rshunt=1e12, reltol=1e-4, abstol=1e-10 with vntol=1e-5, or chgtol=1e-16 all
  stopped at the same time; gmin=1e-10 went on.

Fix: the channel fixture sets gmin to 100 pS (default 1 pS) and does not set
KLU. conv8 then ran at all five corners (zero codes 26, 16, 28, 27 and 44,
gain -1.18, -12.3, -12.9, +13.0 and +12.6 %), within a code of the same run
before the change where both ran. The front-end decks and the static converter
deck keep KLU, after runs of all three at all five corners.

Later, KLU was set in the fixture again, with gmin at 100 pS: copies of the
run decks of wake at tt and wake_gain at ss_cold (commit fddd276) gave the
same figures as without KLU (wake 512/513/512/511, wake_gain at ss_cold
501/505/500/495); wake at tt took 356 against 538 s of transient time, run
alone. conv8 at ss_hot gave the same codes (28 and 458).

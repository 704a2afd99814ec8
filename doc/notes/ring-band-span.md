# Ring: band span with additive legs

The bands are set by a base leg and four switched legs, all summed into vring, so the band current is linear in the band code. The ring frequency rises only as about the 0.65 power of its current. A geometric band plan (equal steps of 6.6 % for a total of 2.6:1) is therefore out of reach: every even-to-odd band step adds the same smallest leg, and that step is largest in percent at band 0.

## What failed

With binary weights the 7 % limit at band 0 fixes the smallest leg at about 10 % of the base, and 16 equal current steps then give a current ratio of 2.5 and a frequency ratio of only 1.8, less the compression of the replica. An early bench run at tt with weights 20, 2, 4, 8, 17 gave steps from 6.6 % at band 0 down to 2.3 % at band 14, so most of the top bands were wasted.

## Fix

The weights have a radix above 2, so the carry steps (bands 1 to 2, 3 to 4 and 7 to 8) are as large as the 7 % limit allows at their own current. The weights are 31 (base), 3, 6, 13 and 27 units of 5 µA. In the ring bench at tt the frequency ratio from band 0 at code 0 to band 15 at code 127 is 2.09 (2.62 to 5.47 GHz). That is short of the 2.6:1 of the plan, and it is enough only because the ring frequency at a given current hardly moves with the corner, so the corner spread is that of the bias current. The worst band step at tt is 6.4 % (bands 0 to 1 and 3 to 4), and the least overlap is 65 % of the lower band's DAC span. At ss band 15 at code 127 gives 5.04 GHz and at ff band 0 at code 0 gives 2.87 GHz, so the margins to 4.8 and 3.0 GHz are 5 % and 4 %.

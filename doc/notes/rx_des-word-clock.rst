=====================================
rx_des: word register against cksb
=====================================

The first arrangement of the reduced deserialiser ran all three shift chains
on cksb, so that the odd bit was taken on the edge that the odd slicer
itself uses. The word register then had 66 ps of hold at tt and took wrong
words at slow.

ck250 comes from the dividers in rx_clk, and its rising edge lags cks by
about 360 ps at fast and 700 ps at slow. With the word register's own
buffer, that edge landed about 60 ps after the chains changed at slow, and
the spread from fast to slow is larger than half a period.

The chains now run on cks. They change 150 to 300 ps after cks, and the
word register loads 250 ps (fast) to 515 ps (slow) after them, with at least
369 ps left before the next change. The odd bits are taken half a period
after their own edge instead of a full period, which sets the worst capture
setup margin (139 ps at slow).

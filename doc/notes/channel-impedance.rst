==========================================
Channel: lines matched to the terminations
==========================================

The earlier cross-section put 6 um lines at 12 um pitch with 4 um copper on
20 um of build-up film (er 3.3). Its victim had a self impedance of 88 ohm
and its outer lines 96 ohm, while every end is terminated 50 ohm with 200 fF
of pad. The thick film had been chosen to keep the FEXT at 5 % for a 120 ps
edge.

The mismatch reflected at both ends. The victim's loss flattened between 2
and 4 GHz, and its pulse had ripple from the round trip. The FEXT at the
victim's far pad peaked about 400 ps after the drive and spanned about two
UI, because most of it was the neighbour's near-end crosstalk reflected at
the victim's near pad. The slice's canceller timing assumes FEXT that
follows the derivative of the aggressor's edge, which that shape was not.

The cross-section is now 4 um lines at 6.5 um pitch with 3 um copper on
3.5 um of film (er 3.5). The victim is 52.4 ohm and the outer lines
55.9 ohm. The copper area sets the loss at 4.0 dB at 1 GHz with a skin
coefficient of 578 ohm/m, and the loss now rises monotonically. The FEXT
peaks at -8.7 % for a 60 ps edge and -6.9 % for an 80 ps edge, 162 and
178 ps after the aggressor's drive, with a main lobe that follows the
derivative of the edge.

The skin resistance had to become a matrix for this result. With a
diagonal resistance, every matched cross-section with 4 dB at 1 GHz gave a
positive FEXT lobe about 80 ps after the victim's arrival, as large as the
inductive one (about +5 % and -4.5 % for an 80 ps edge). The lines are then
resistive below 1 GHz, and a diagonal resistance makes their coupling look
capacitive there. Wheeler's incremental-inductance rule on the same field
solution gives a mutual skin resistance of half the self value between
neighbours, because close lines share their return current in the plane.
With that term the positive lobe falls below 0.2 %.

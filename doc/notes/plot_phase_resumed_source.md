# Locked-phase plot lost the input's start phase

The datasheet's plot of the locked phase against fin (section 7.2),
made from the lock runs of the sign-off run of commit a370b69, showed
125, 155 and -166 deg at 2.42, 2.45 and 2.48 GHz, where the run of
commit 69ea395 on the same circuit had shown 25, 55 and 99 deg.

Cause. The resumed lock deck starts in_a at the phase where the sweep
stopped, sin(2 pi fin t + phase), with phase set on the deck's .param
line (255.0 deg in these runs). prescaler/plot_datasheet.py measured
360 (fin t_k - 4k), the phase against sin(2 pi fin t), and called it the
phase against in_a. The drift rows and the agreement bench are not
touched, because they take differences within a run or between runs
that share the start phase.

Fix. read_lock adds the deck's start phase (plot_datasheet.source_phase,
0 for a deck without one). The same runs now give 20.2, 50.1 and
89.4 deg, 5 to 10 deg below the kicked runs of 69ea395.

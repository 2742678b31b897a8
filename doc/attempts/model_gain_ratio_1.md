# model_gain_ratio, attempt 1: the fine path held to the window top

The row reads Icp x Kvco / N at the N = 10 lock point over the same at N = 20. Both
use the same pumps, so it is twice the ratio of the two kept bands' Kvco at their
lock points, the quantity that osc_gain_ratio reads at every end.

The fine mirror at half the current a finger, XFM1 at 0.5 um and both pumps 13/12
as strong (the change for bandwidth_narrow_window, attempt 1) gave 1.544 at slow,
0.846 at tt and 1.049 at fast, against 1.435, 0.88 and 1.07 before. The pump change
cancels in the ratio, so at slow the Kvco at N = 10's lock point rose by about 8 %
more than at N = 20's. The spread over the corners, 1.544 / 0.846 = 1.83, is
wider than the row's 1.2 / 0.8 = 1.5.

Run: the model bench in the CI run of f56f69e (extracted ring). Kept: it is the
committed design, for the jitter row.

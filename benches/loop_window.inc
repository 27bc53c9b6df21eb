* Measurement window of the loop bench, in decisions of five ring periods
* The window is fixed before the run, so that a loop that walks off or hunts shows fewer reversals in it. The
* bench starts settled, by initial conditions and the logic's preset, so the window opens at the first ring
* edge (settle_decisions = 0). It lasts one whole limit cycle at lock as the model predicts it (three
* decisions at every corner and load, 2.6 to 3.1 on average) and two decisions more.
.param settle_decisions=0 window_decisions=5

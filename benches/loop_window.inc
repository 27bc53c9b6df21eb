* Measurement window of the loop bench, in decisions of five ring periods
* The window is fixed before the run, so that a loop that walks off or hunts shows fewer reversals in it. It
* opens after the pulse of decision settle_decisions and lasts one whole limit cycle at lock, the longest
* over the loop rows, and two decisions more.
.param settle_decisions=2 window_decisions=7

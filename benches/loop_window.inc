* Measurement window of the loop bench, in decisions of five ring periods
* The window is fixed before the run, so that a loop that walks off or hunts shows fewer reversals in it. It
* opens after the pulse of decision settle_decisions and lasts one whole limit cycle at lock and two decisions
* more: the model's longest cycle is 3.1 decisions on average (typical, 20 uA), so whole cycles take 3 or 4.
.param settle_decisions=2 window_decisions=6

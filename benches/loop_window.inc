* Measurement window of the loop bench, in decisions of five ring periods
* The window is fixed before the run, so that a loop that walks off or hunts shows fewer reversals in it. It
* opens after the pulse of decision settle_decisions, because the bench starts settled, and lasts one whole
* limit cycle at lock as the model predicts it (three decisions at every corner and load, 2.6 to 3.1 on
* average) and two decisions more.
.param settle_decisions=1 window_decisions=5

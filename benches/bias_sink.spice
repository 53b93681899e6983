* ============================================================================
* bias_sink.spice  the bench's IBIAS sink
* ============================================================================
* The 20 Mohm stands for the sink's output resistance.
.param isink = 5u

ibias ibias 0 {isink}
rbias ibias 0 20meg

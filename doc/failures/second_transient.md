# Second transient in one ngspice session

The first step-halving deck ran `tran` twice in one session. The same 1 ps transient run twice gave 6.89068 GHz and 6.88776 GHz at fast_cold, code 0, so the comparison measured the session and not the step. A second transient starts from another state unless the circuit is reset.

Every deck that runs several transients now calls `reset` before each one. With the reset the two runs agree to the print precision.

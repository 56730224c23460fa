* exposure and read of the column benches, counted from the rise of EXP
* The photocurrent starts a cycle after PRST lets go at the latest, so the release step is
* never counted as signal, and stops before RD.
.param tphoto={trelease + tclock}
.param tlight=1u
.param tread={tphoto + tlight + 200n}

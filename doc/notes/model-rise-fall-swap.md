# model: the unit table gave every rising edge its falling delay

**Failure.** The model's table of interpolated delays was built with the edge's index (0 for
rising) passed where a rising flag was expected, so every rising edge took d_fall(c, t) and
every falling edge d_rise(c, t). With the unit's rising and falling delays 10 to 15 ps apart
at tt, the line's rising edge at PD.d moved by 4 (d_fall - d_rise), 40 to 60 ps, which is two
to three common fine steps: the model's lock code would have been off by that much.

**Run that showed it.** tests/test_model.py, case test_rising_edges_decide_not_falling: a line
whose rising delay is 20 ps a unit short of T/4 and whose falling delay is 20 ps long must
read early (its rising edges reach PD.d 80 ps before the reference); the model read late. The
window sweep before it had passed, because its rising and falling delays were equal.

**Fix.** The table is built for (RISE, FALL) by name. The case stays in the tests, with the
mirror case (rising long, falling short, read late).

* Transient solver settings of the whole-macro benches

* Use KLU, a 5 ns largest step, reltol 1e-5 and trtol 3. The tighter trtol
* holds each time difference within 2 ps of a run at reltol 1e-6 and a 0.1 ns
* step, where the default of 7 let through 4 ps. KLU breaks .noise, so
* include this file in transient decks only.
.options klu reltol=1e-5 trtol=3
.param max_step=5n

# cmldiv2 B's start at the corners and the crossings (mk/cml-start.toml; outside CI, recorded in
# runs/cml-start.md): B from a free-running start, driven by A from a stand-in for the tank at 7.2 to
# 9.0 GHz at seven corners, and on the real oscillator at ss with best-case passives; the feedback clock
# counted. About 30 minutes on 8 cores; signoff's report goes to build/signoff/keelo-cml-start.
#   make cml-start                      every row at every corner, judged by signoff run
#   make cml-start-one CORNER=ss_bcs    the stand-in bench alone at one corner, printed by signoff sim
.PHONY: cml-start cml-start-one
cml-start:
	signoff validate mk/cml-start.toml
	signoff run mk/cml-start.toml

cml-start-one:
	signoff validate mk/cml-start.toml
	signoff sim mk/cml-start.toml cmlstart --corner $(CORNER) --out build/cml-start/$(CORNER)

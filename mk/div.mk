# Keelo divider count check: make div P=15 FIN=2.3G CORNER=ss [WLF=2] [TEMP=-40]
# Runs the div bench for one word at one clock frequency and corner through signoff sim (transistors,
# schematic of the divider, both power-up states), prints the count found for each state and exits
# non-zero when any state's count differs from P in any of the 8 judged output periods, or when the
# run or its measurement fails. Included by the project's Makefile; paths are from the project's root.
# The bench's wrong_words row covers all words 5..15; for one word only its own files are judged here
# (keelo_meas div prints div_pPP_sS_bad = periods of the 8 judged that differ from P).
# WLF multiplies every wire load inside the divider (the deck's wlf; 2 is the speed-margin check of the
# design review, finding L-5: make div P=8 FIN=2.8G CORNER=ss WLF=2 TEMP=-40).
P      ?= 8
FIN    ?= 2.3G
CORNER ?= tt
WLF    ?= 1
# TEMP defaults to the corner's own temperature. Every key of the rows' `at` is given, so that signoff runs
# one point (without temp it ran the rows' -40 and 125 C points beside the corner's own, three at once).
TEMP   ?= $(if $(filter ss,$(CORNER)),125,$(if $(filter ff,$(CORNER)),-40,27))
DIV_OUT ?= build/div/$(CORNER)-p$(P)-$(FIN)-wlf$(WLF)-t$(TEMP)

.PHONY: div

div:
	@case "$(P)" in 5|6|7|8|9|10|11|12|13|14|15) ;; *) echo "make div: P=$(P) is outside 5..15" >&2; exit 2;; esac
	@test -x meas/build/keelo_meas || { echo "make div: meas/build/keelo_meas is missing (make meas)" >&2; exit 2; }
	@mkdir -p $(dir $(DIV_OUT))
	@echo "make div: P=$(P) FIN=$(FIN) CORNER=$(CORNER) WLF=$(WLF) TEMP=$(TEMP), runs in $(DIV_OUT)"
	@signoff sim signoff/keelo.toml div -j 1 --corner $(CORNER) --at pword=$(P) --at fin=$(FIN) --at wlf=$(WLF) --at temp=$(TEMP) \
	  --out $(DIV_OUT) > $(DIV_OUT).log 2>&1; \
	line=$$(grep -E '^div [^:]*: ' $(DIV_OUT).log | head -n 1); \
	if [ -z "$$line" ]; then cat $(DIV_OUT).log; echo "make div: FAIL: the bench printed no figures" >&2; exit 1; fi; \
	echo "$$line" | awk -v p=$(P) -v fin=$(FIN) -v corner=$(CORNER) -v wlf=$(WLF) '\
	  { sub(/^[^:]*: /, ""); n = split($$0, kv, ", "); \
	    for (i = 1; i <= n; i++) { j = index(kv[i], "="); if (j) v[substr(kv[i], 1, j - 1)] = substr(kv[i], j + 1) } } \
	  END { pp = sprintf("%02d", p); ok = 1; states = 0; \
	    for (s = 0; s < 10; s++) { \
	      bad = "div_p" pp "_s" s "_bad"; if (!(bad in v)) continue; states++; \
	      c = v["cnt_p" pp "_s" s]; lo = v["cntmin_p" pp "_s" s]; hi = v["cntmax_p" pp "_s" s]; \
	      printf "div p=%d fin=%s wlf=%s %s state s%d: count %s (periods %s..%s), periods off %s\n", p, fin, wlf, corner, s, c, lo, hi, v[bad]; \
	      if (v[bad] != "0" || c == "" || lo == "" || hi == "" || lo + 0 < p - 0.5 || hi + 0 > p + 0.5) ok = 0 } \
	    if (states < 2) { print "make div: fewer than 2 power-up states judged"; ok = 0 } \
	    if (ok) print "make div: PASS, P = " p " counts " p " at " fin " (" corner ", wlf " wlf ")"; \
	    else print "make div: FAIL, P = " p " miscounts at " fin " (" corner ", wlf " wlf ")"; exit !ok }' \
	  || { echo "see $(DIV_OUT).log and $(DIV_OUT)/spec/div" >&2; exit 1; }

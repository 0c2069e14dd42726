import sys, json, statistics as st, collections
d = collections.defaultdict(list)
for l in open(sys.argv[1]):
    j = json.loads(l)
    if "error" in j: print("ERR", j["group"], j["seed"], j["error"][-200:]); continue
    d[j["group"]].append((j["seed"], j["spe"], j["cpu_s"]))
for g, rows in d.items():
    rows.sort()
    keys = list(rows[0][1])
    s = []
    for k in keys:
        v = [r[1][k] for r in rows]
        s.append(f"{k}: mean {st.mean(v):6.2f} rms-dev {(st.pstdev(v) if len(v)>1 else 0):5.2f} sd {(st.stdev(v) if len(v)>1 else 0):5.2f} [{' '.join('%.1f'%x for x in v)}]")
    print(f"{g:8s} n={len(rows)} cpu {sum(r[2] for r in rows):.0f}s | " + " | ".join(s))

# divider: logic-level check of the plan, all power-up states

Date 2026-12-21. No corner (logic only). Command: `python3 div_logic.py` with the script below (kept here,
it is scratch and not part of the product). Cycle model: on each CLK rising edge flop L1 takes
~Q0 & E & ~S & ~SW, then S toggles unless SW (a rising S toggles bit 0, ripple on falling Q); the
swallow latch takes SW = L1 & P0 while CLK is low; load memories and loads settle between edges
(set by D when LE; bit 0 cleared when Q0 = 1 and D = 0, bit 1 when Q1 = 1 and Q2 = 0; bit i loads a one
while its clock is low and Q(i+1) = 0). Judged like the bench: 4 output periods skipped, 8 checked.

Result: every word 5..15 counts P from all 256 starting states of S, Q0..Q2, LM0, LM1, L1, SW.

| P | P3..P0 | W | loaded (bit 2..0) | LE0 | LE1 | M1 | M2 | failing start states |
|---|---|---|---|---|---|---|---|---|
| 5 | 0101 | 1 | 110 | 0 | 0 | 0 | 0 | 0 |
| 6 | 0110 | 2 | 101 | 1 | 0 | 1 | 0 | 0 |
| 7 | 0111 | 2 | 101 | 1 | 0 | 1 | 0 | 0 |
| 8 | 1000 | 3 | 100 | 0 | 0 | 1 | 0 | 0 |
| 9 | 1001 | 3 | 100 | 0 | 0 | 1 | 0 | 0 |
| 10 | 1010 | 4 | 011 | 1 | 1 | 1 | 1 | 0 |
| 11 | 1011 | 4 | 011 | 1 | 1 | 1 | 1 | 0 |
| 12 | 1100 | 5 | 010 | 0 | 1 | 1 | 1 | 0 |
| 13 | 1101 | 5 | 010 | 0 | 1 | 1 | 1 | 0 |
| 14 | 1110 | 6 | 001 | 1 | 0 | 1 | 1 | 0 |
| 15 | 1111 | 6 | 001 | 1 | 0 | 1 | 1 | 0 |

("loaded" is the ones' complement of W on all three bits; only the bits up to W's highest one count.)

Failures met at this level, fixed before transistors:
- L1 taking Q0 & E & S one edge after the all-ones state began locked up from 32 of 256 start states for
  odd P: a swallowed edge leaves S unchanged, so the same detection repeats forever. Fix: ~SW in L1's
  input (and, for timing, the detection moved to the entering edge: ~Q0 & E & ~S).
- Clearing bit 0's memory on Q0 = 1 and Q1 = 0 (the first plan) failed in transistors at ss for W = 4;
  the model was changed with the netlist to Q0 = 1 and D = 0 and still passes every start state.

```python
# divider logic check (cycle model), 2026-12-21
import itertools
def decode(P):
    P0,P1,P2,P3=[(P>>i)&1 for i in range(4)]
    return P0, P1, P3&(P1^P2), P3|P1, P3&(P2|P1)   # P0, LE0, LE1, M1, M2
def run(P, init):
    P0,LE0,LE1,M1,M2=decode(P)
    S,Q0,Q1,Q2,m0,m1,L1,SW=init
    Q=[Q0,Q1,Q2]; M=[m0,m1]; LE=[LE0,LE1]
    D=lambda: Q[0]&(Q[1]|(1-M1))&(Q[2]|(1-M2))
    def settle():
        for _ in range(20):
            old=(tuple(Q),tuple(M))
            for i in range(2):
                if LE[i] and D(): M[i]=1
                elif (not LE[i]) or (i==0 and Q[0] and not D()) or (i==1 and Q[1] and not Q[2]): M[i]=0
            C=[S,1-Q[0],1-Q[1]]
            for i in range(2):
                if M[i] and not C[i] and not Q[i+1]: Q[i]=1
            if old==(tuple(Q),tuple(M)): return
        raise Exception("no settle")
    def ripple(i):
        Q[i]^=1
        if Q[i]==0 and i<2: ripple(i+1)
    edges=[]
    settle()
    for k in range(300):
        Ecur=(Q[1]|(1-M1))&(Q[2]|(1-M2)); newL1=(1-Q[0])&Ecur&(1-S)&(1-SW)
        if newL1 and not L1: edges.append(k)
        L1=newL1
        if not SW:
            S^=1
            if S: ripple(0)
        settle()
        SW=L1&P0       # latch transparent while CK low
        settle()
    return [b-a for a,b in zip(edges,edges[1:])]
for P in range(5,16):
    bad=[init for init in itertools.product([0,1],repeat=8) if (lambda per: len(per)<12 or any(p!=P for p in per[4:12]))(run(P,init))]
    P0,LE0,LE1,M1,M2=decode(P); W=P//2-1
    print(f"P={P:2d} P3..P0={P:04b} W={W} W2..0={W:03b} load={(~W)&7:03b} LE0={LE0} LE1={LE1} M1={M1} M2={M2} powerup_fail={len(bad)}/256")
```

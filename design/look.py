import sys, numpy as np
path, t0, t1, dt = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4])
cols = sys.argv[5].split(",")
with open(path) as f:
    names = f.readline().split()
data = np.loadtxt(path, skiprows=1)
idx = {n: i for i, n in enumerate(names)}
def col(n):
    if n == "vod": return data[:, idx["v(outp)"]] - data[:, idx["v(outn)"]]
    if n == "vocm": return (data[:, idx["v(outp)"]] + data[:, idx["v(outn)"]])/2
    if n == "vin": return data[:, idx["v(xdut.ainp)"]] - data[:, idx["v(xdut.ainn)"]]
    if n == "vs": return data[:, idx["v(xdut.xcore.sp)"]] - data[:, idx["v(xdut.xcore.sn)"]]
    if n == "vtop1": return data[:, idx["v(xdut.xs1.top_p)"]] - data[:, idx["v(xdut.xs1.top_n)"]]
    if n == "vbot1": return data[:, idx["v(xdut.xs1.bottom_p)"]] - data[:, idx["v(xdut.xs1.bottom_n)"]]
    if n == "vgs_p": return data[:, idx["v(xdut.ainp)"]] - data[:, idx["v(xdut.xcore.sp)"]]
    if n == "vgs_n": return data[:, idx["v(xdut.ainn)"]] - data[:, idx["v(xdut.xcore.sn)"]]
    return data[:, idx[f"v({n})"]]
t = data[:, 0]
print("t_ns " + " ".join(f"{c[-10:]:>10s}" for c in cols))
for x in np.arange(t0, t1 + dt/2, dt):
    print(f"{x*1e9:7.2f} " + " ".join(f"{np.interp(x, t, col(c)):10.4f}" for c in cols))

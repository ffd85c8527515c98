# ============================================================================
# line_geometry.py : field solve of the channel cross-section
# ============================================================================

import numpy as np, sys

d     = 0.05e-6                 # grid step
w, s, t, h = 2.0e-6, 2.0e-6, 1.0e-6, 1.2e-6
cover = 1.0e-6                  # oxide above the line top
er    = 3.9
xspan, yspan = 30e-6, 16e-6

nx = int(round(2*xspan/d)) + 1
ny = int(round(yspan/d)) + 1
x = -xspan + d*np.arange(nx)
y = d*np.arange(ny)

def cond_mask(k):
    xc = (k-1)*(w+s)
    mx = (x >= xc - w/2 - 1e-12) & (x <= xc + w/2 + 1e-12)
    my = (y >= h - 1e-12) & (y <= h + t + 1e-12)
    return np.outer(mx, my)

masks = [cond_mask(k) for k in range(3)]

def solve(eps_top, excite):
    # cell permittivity (nx-1, ny-1), cell centre heights
    yc = 0.5*(y[:-1]+y[1:])
    ecell = np.where(yc < h + t + cover, eps_top, 1.0)[None, :].repeat(nx-1, 0)
    # link permittivities
    ex = np.ones((nx-1, ny))          # link (i,j)-(i+1,j)
    ex[:, 1:-1] = 0.5*(ecell[:, :-1] + ecell[:, 1:])
    ex[:, 0] = ecell[:, 0]; ex[:, -1] = ecell[:, -1]
    ey = np.ones((nx, ny-1))          # link (i,j)-(i,j+1)
    ey[1:-1, :] = 0.5*(ecell[:-1, :] + ecell[1:, :])
    ey[0, :] = ecell[0, :]; ey[-1, :] = ecell[-1, :]
    fixed = np.zeros((nx, ny), bool)
    fixed[0, :] = fixed[-1, :] = fixed[:, 0] = fixed[:, -1] = True
    phi = np.zeros((nx, ny))
    for k, m in enumerate(masks):
        fixed |= m
        phi[m] = 1.0 if k == excite else 0.0
    free = ~fixed
    ii, jj = np.meshgrid(np.arange(nx), np.arange(ny), indexing='ij')
    red = free & ((ii + jj) % 2 == 0)
    blk = free & ((ii + jj) % 2 == 1)
    # neighbour weights
    wl = np.zeros((nx, ny)); wr = np.zeros((nx, ny)); wd = np.zeros((nx, ny)); wu = np.zeros((nx, ny))
    wl[1:, :] = ex; wr[:-1, :] = ex; wd[:, 1:] = ey; wu[:, :-1] = ey
    wsum = wl + wr + wd + wu
    omega = 1.97
    for it in range(20000):
        for sel in (red, blk):
            nb = np.zeros_like(phi)
            nb[1:, :] += wl[1:, :]*phi[:-1, :]
            nb[:-1, :] += wr[:-1, :]*phi[1:, :]
            nb[:, 1:] += wd[:, 1:]*phi[:, :-1]
            nb[:, :-1] += wu[:, :-1]*phi[:, 1:]
            new = nb/np.where(wsum > 0, wsum, 1)
            delta = np.where(sel, new - phi, 0.0)
            phi += omega*delta
        if it % 200 == 0:
            err = np.abs(delta).max()
            if err < 1e-7:
                break
    # charge on each conductor from its boundary links
    eps0 = 8.854e-12
    q = []
    for m in masks:
        qq = 0.0
        # x links
        a, b = m[:-1, :], m[1:, :]
        qq += np.sum(ex[a & ~b]*(phi[:-1, :][a & ~b] - phi[1:, :][a & ~b]))
        qq += np.sum(ex[b & ~a]*(phi[1:, :][b & ~a] - phi[:-1, :][b & ~a]))
        a, b = m[:, :-1], m[:, 1:]
        qq += np.sum(ey[a & ~b]*(phi[:, :-1][a & ~b] - phi[:, 1:][a & ~b]))
        qq += np.sum(ey[b & ~a]*(phi[:, 1:][b & ~a] - phi[:, :-1][b & ~a]))
        q.append(eps0*qq)
    return np.array(q), it

def cmatrix(eps_top):
    cols = []
    for k in range(3):
        q, it = solve(eps_top, k)
        print("  solve", eps_top, k, "iterations", it, file=sys.stderr)
        cols.append(q)
    return np.array(cols).T

C  = cmatrix(er)
C0 = cmatrix(1.0)
L  = 4e-7*np.pi*8.854e-12*np.linalg.inv(C0)
np.set_printoptions(precision=4)
print("C [pF/mm] (Maxwell)\n", C*1e9)
print("L [nH/mm]\n", L*1e6)
print("self C to ground pF/mm", C.sum(axis=1)*1e9, "mutual", -C[0,1]*1e9, -C[0,2]*1e9)
z0 = np.sqrt(L[1,1]/C[1,1]); v = 1/np.sqrt(L[1,1]*C[1,1])
print("Z0 victim lossless", z0, "v/c", v/3e8, "delay per 3mm ps", 3e-3/v*1e12)
print("kL", L[0,1]/L[1,1], "kL13", L[0,2]/L[1,1], "kC", -C[0,1]/C[1,1])

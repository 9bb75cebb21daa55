#!/usr/bin/env python3
"""Writes /work/main/cells/nagsteer_swcore.spice (scratch generator, kept in /tmp/ns/swcore).
Usage: gen_swcore.py [out] [key=value ...] to override slice sizes."""
import sys
OUT = sys.argv[1] if len(sys.argv) > 1 else "/work/main/cells/nagsteer_swcore.spice"
L = 0.15
B = dict(dcc=1, a_n=0.64, a_p=0.84, n_p=2.2, n_n=0.74, n_nl=0.60, n_pd=0.42, sw=2.8, swu=0.7)
for a in sys.argv[2:]:
    k, v = a.split("=")
    B[k] = float(v)
UNITS = [1, 2, 4, 8, 16] + [32] * 7
BIT = [0, 1, 2, 3, 4, 5, 6, 6, 7, 7, 7, 7]
NS = [1, 1, 1, 2, 4] + [8] * 7                 # driver slices per cell (1 slice = 4 units)
TARGET = {0: 8, 1: 16, 2: 32, 3: 32, 4: 32, 5: 32, 6: 32, 7: 32}   # slices seen by each latch output

def fmt(x):
    return ("%.4f" % x).rstrip("0").rstrip(".")

def dev(name, d, g, s, b, typ, w, l, why):
    ad, pd = w * 0.29, 2 * (w + 0.29)
    return (f"XM{name} {d} {g} {s} {b} sky130_fd_pr__{typ}_01v8 w={fmt(w)} l={fmt(l)} "
            f"ad={fmt(ad)} as={fmt(ad)} pd={fmt(pd)} ps={fmt(pd)} nf=1 $ {why}")

o = []
P = o.append
P("* nagsteer_swcore: NMOS current-switch core of the Nagsteer 8-bit current-steering DAC.")
P("* 12 switch cells C0..C11 (C0=1, C1=2, C2=4, C3=8, C4=16, C5..C11=32 units of 20 uA); each is a")
P("* differential nfet pair from its tail Ck to IOUTP/IOUTN with a dual-rail driver per rail:")
P("*   gP = NOR2( AOI21(Q , TEB, TSELP), PDS ) = (TEST_EN ? Tk  : Q ) & !PDS")
P("*   gN = NOR2( AOI21(QB, TEB, TSELN), PDS ) = (TEST_EN ? !Tk : QB) & !PDS")
P("* TSELP = Tk&TEST_EN and TSELN = !Tk&TEST_EN come from static per-cell gates, so in normal mode")
P("* both rails see TSEL=0 and are electrically identical (same depth, devices and loads).")
P("* Make-before-break: the switch gate rises through a strong NOR2 p-stack after a fast AOI fall,")
P("* and falls through a weak long-L nfet after a slow (min p-stack) AOI rise, so the on-going gate")
P("* is at VDD before the off-going gate drops below Ck+Vt: the tail always has a path.")
P("* Scaling by slices: one slice = one driver rail (AOI21+NOR2) plus one switch of W=%s" % fmt(B['sw']))
P("* (%s um per unit, 4 units). C5..C11 have 8 slices per rail, C4 4, C3 2, C0..C2 1 (the minimum;" % fmt(B['swu']))
P("* C0 and C1 run the 4-unit switch at 1/4 and 1/2 current density). Slices are identical instances,")
P("* so every cell has the same fanout per stage and the same delay at every corner (no width-bin")
P("* or perimeter effects between cell sizes).")
P("* DCC: each latch output (Q and QB alike) sees its cells' slice inputs plus dummy slices (a replica")
P("* of the slice input stage with its own following-stage load: AOI21 + NOR2 + switch-gate replica),")
P("* padded to 8 slices (Q0/QB0, 1/4), 16 (Q1/QB1, 1/2) and 32 (Q2..Q7: the load of Q7, four 8-slice")
P("* cells). Checked with benches/cin.sp (Cin = -Im(I)/(2 pi f v) at 100 MHz).")
P("* Sizes in um (kit .option scale=1u); ad=as=w*0.29, pd=ps=2*(w+0.29).")
P("")
P(".subckt nagsteer_swcore_slice VDD VSS IN TSEL TEB PDS G")
P("* one driver rail slice: A = AOI21 = !(IN&TEB | TSEL);  G = NOR2(A, PDS)")
P(dev("AN1", "A", "IN", "an", "VSS", "nfet", B['a_n'], L, "mux data nfet at the output end of the stack (stack node sits low): minimum, sets the Q-port load"))
P(dev("AN2", "an", "TEB", "VSS", "VSS", "nfet", B['a_n'], L, "mode nfet, on in normal mode; matches the data nfet"))
P(dev("AN3", "A", "TSEL", "VSS", "VSS", "nfet", B['a_n'], L, "test-select nfet, off in normal mode on both rails"))
P(dev("AP1", "A", "IN", "ap", "VDD", "pfet", B['a_p'], L, "mux data pfet, minimum: slow A rise = late fall of the off-going switch gate (make before break)"))
P(dev("AP2", "A", "TEB", "ap", "VDD", "pfet", B['a_p'], L, "mode pfet, off in normal mode"))
P(dev("AP3", "ap", "TSEL", "VDD", "VDD", "pfet", B['a_p'], L, "test-select pfet, on in normal mode on both rails (TSEL=0)"))
P(dev("NP1", "G", "A", "gp", "VDD", "pfet", B['n_p'], L, "switch-gate pull-up at the output end: strong, the on-going gate reaches VDD fast"))
P(dev("NP2", "gp", "PDS", "VDD", "VDD", "pfet", B['n_p'], L, "PDS series pfet, same width, on in service"))
P(dev("NN1", "G", "A", "VSS", "VSS", "nfet", B['n_n'], B['n_nl'], "switch-gate pull-down: weak, long L, the off-going gate falls slowly (break after make)"))
P(dev("NN2", "G", "PDS", "VSS", "VSS", "nfet", B['n_pd'], L, "power-down clamp: holds the switch gate low when PDS=1"))
P(".ends nagsteer_swcore_slice")
P("")
P(".subckt nagsteer_swcore_dcc VDD VSS IN TEB PDS")
P("* DCC dummy slice: replica of a slice input stage with its in-service load")
P("XS VDD VSS IN VSS TEB PDS GD nagsteer_swcore_slice $ same slice, TSEL=0 as in normal mode")
P(dev("GL", "VSS", "GD", "VSS", "VSS", "nfet", B['sw'], L, "replica of the slice's switch-gate load"))
P(".ends nagsteer_swcore_dcc")
P("")

def cell(n):
    r = []
    A = r.append
    A(f".subckt nagsteer_swcore_cell{n} VDD VSS Q QB T TEB PDS C IOUTP IOUTN")
    A(f"* switch cell with {n} slice(s) per rail ({4*n} units of switch)")
    A(dev("TI1", "TB", "T", "VSS", "VSS", "nfet", 0.42, L, "static test-bit inverter, minimum"))
    A(dev("TI2", "TB", "T", "VDD", "VDD", "pfet", 0.84, L, "static test-bit inverter, minimum"))
    A(dev("SP1", "TSELP", "TB", "VSS", "VSS", "nfet", 0.42, L, "TSELP = NOR(TB,TEB) = T&TE, static, minimum"))
    A(dev("SP2", "TSELP", "TEB", "VSS", "VSS", "nfet", 0.42, L, "holds TSELP=0 in normal mode, minimum"))
    A(dev("SP3", "TSELP", "TB", "sp", "VDD", "pfet", 0.84, L, "static NOR pull-up, minimum"))
    A(dev("SP4", "sp", "TEB", "VDD", "VDD", "pfet", 0.84, L, "static NOR pull-up, minimum"))
    A(dev("SN1", "TSELN", "T", "VSS", "VSS", "nfet", 0.42, L, "TSELN = NOR(T,TEB) = !T&TE, static, minimum"))
    A(dev("SN2", "TSELN", "TEB", "VSS", "VSS", "nfet", 0.42, L, "holds TSELN=0 in normal mode, minimum"))
    A(dev("SN3", "TSELN", "T", "sn", "VDD", "pfet", 0.84, L, "static NOR pull-up, minimum"))
    A(dev("SN4", "sn", "TEB", "VDD", "VDD", "pfet", 0.84, L, "static NOR pull-up, minimum"))
    for i in range(n):
        A(f"XRP{i} VDD VSS Q TSELP TEB PDS GP nagsteer_swcore_slice $ P-rail driver slice {i+1}/{n}")
        A(f"XRN{i} VDD VSS QB TSELN TEB PDS GN nagsteer_swcore_slice $ N-rail driver slice {i+1}/{n}, identical")
    for i in range(n):
        A(dev(f"SWP{i}", "IOUTP", "GP", "C", "VSS", "nfet", B['sw'], L,
              f"switch slice to IOUTP: {fmt(B['swu'])} um/unit keeps Vgs low so Ck >= 0.6 V at ss_cold; min L for low Cgd feedthrough"))
        A(dev(f"SWN{i}", "IOUTN", "GN", "C", "VSS", "nfet", B['sw'], L, "switch slice to IOUTN, identical"))
    A(f".ends nagsteer_swcore_cell{n}")
    A("")
    return r

for n in (1, 2, 4, 8):
    o += cell(n)

ports = ("VDD VSS PDS TEST_EN " + " ".join(f"Q{i} QB{i}" for i in range(8)) + " " +
         " ".join(f"T{i}" for i in range(12)) + " " + " ".join(f"C{i}" for i in range(12)) + " IOUTP IOUTN")
P(f".subckt nagsteer_swcore {ports}")
P(dev("TEI1", "TEB", "TEST_EN", "VSS", "VSS", "nfet", 1.0, L, "TEST_EN inverter, static; drives TEB of all slices"))
P(dev("TEI2", "TEB", "TEST_EN", "VDD", "VDD", "pfet", 2.0, L, "TEST_EN inverter pull-up, 2x nfet"))
for k in range(12):
    b = BIT[k]
    P(f"XC{k} VDD VSS Q{b} QB{b} T{k} TEB PDS C{k} IOUTP IOUTN nagsteer_swcore_cell{NS[k]} $ C{k}: bit {b}, {UNITS[k]} units, {NS[k]} slice(s)")
load = {b: 0 for b in range(8)}
for k in range(12):
    load[BIT[k]] += NS[k]
for b in range(8):
    need = TARGET[b] - load[b]
    assert need >= 0
    for pin in (f"Q{b}", f"QB{b}"):
        for i in range(need if B['dcc'] else 0):
            P(f"XD{pin}_{i} VDD VSS {pin} TEB PDS nagsteer_swcore_dcc $ DCC {i+1}/{need}: {pin} has {load[b]} slices, padded to {TARGET[b]}")
P(".ends nagsteer_swcore")
open(OUT, "w").write("\n".join(o) + "\n")
print("wrote", OUT)

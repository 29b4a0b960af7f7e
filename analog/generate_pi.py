#!/usr/bin/env python3
"""Writes analog/pi.sp: python3 analog/generate_pi.py [OUTPUT] [SIZE=FINS ...]."""
import sys
from pathlib import Path

arguments = [a for a in sys.argv[1:] if "=" not in a]
out = Path(arguments[0]) if arguments else Path(__file__).with_name("pi.sp")
# fins of each device kind, as signed off
P = dict(tg=1, un=1, up=1, i1n=2, i1p=2, i2n=2, i2p=2, i3n=4, i3p=4, tgo=1, i4n=4, i4p=4, sn=1, sp=1)
for a in [a for a in sys.argv[1:] if "=" in a]:
    k, v = a.split('='); P[k] = int(v)
L = []
w = L.append
sel = ' '.join(f'sel{k}' for k in range(31, -1, -1))
w('* Pomtra phase interpolator, data and edge cores (written by analog/generate_pi.py)')
w(f'.subckt pi ck0 ck90 ck180 ck270 {sel} ckd ckdb cke ckeb vdd vss')
w('')
w('* sel complements, shared by both cores')
for k in range(31, -1, -1):
    w(f'Nselp{k} selb{k} sel{k} vdd vdd pmos_lvt l=21n nfin={P["sp"]} $ {P["sp"]} {"fin" if P["sp"] == 1 else "fins"}: gates one unit in each core, sel edges are slow anyway')
    w(f'Nseln{k} selb{k} sel{k} vss vss nmos_lvt l=21n nfin={P["sn"]} $ {P["sn"]} {"fin" if P["sn"] == 1 else "fins"}: gates one unit in each core, sel edges are slow anyway')
    w(f'Cselb{k} selb{k} vss {{0.15f*wire*cfac}}')
def tg(name, a, b, g, gb, nf, why):
    w(f'N{name}n {a} {g} {b} vss nmos_lvt l=21n nfin={nf} $ {why}')
    w(f'N{name}p {a} {gb} {b} vdd pmos_lvt l=21n nfin={nf} $ {why}')
cores = [('d', ['ck0', 'ck90', 'ck180', 'ck270'], 'ckd', 'ckdb'),
         ('e', ['ck90', 'ck180', 'ck270', 'ck0'], 'cke', 'ckeb')]
for c, ph, o_true, o_comp in cores:
    p0, p1, p2, p3 = ph
    w('')
    w(f'* {"data" if c == "d" else "edge"} core units')
    for i in range(16):
        g1, g0 = f'sel{2*i+1}', f'sel{2*i}'
        g1b, g0b = f'selb{2*i+1}', f'selb{2*i}'
        m0, m1, t = f'{c}m0_{i}', f'{c}m1_{i}', f'{c}t{i}'
        why = f'{P["tg"]} {"fin" if P["tg"] == 1 else "fins"}: light load on the phase lines'
        tg(f'{c}{i}a', p0, m0, g1b, g1, P['tg'], why)
        tg(f'{c}{i}b', p3, m0, g1, g1b, P['tg'], why)
        tg(f'{c}{i}c', p1, m1, g1b, g1, P['tg'], why)
        tg(f'{c}{i}d', p2, m1, g1, g1b, P['tg'], why)
        tg(f'{c}{i}e', m0, t, g0b, g0, P['tg'], why)
        tg(f'{c}{i}f', m1, t, g0, g0b, P['tg'], why)
        w(f'N{c}{i}up {c}mix {t} vdd vdd pmos_lvt l=21n nfin={P["up"]} $ {P["up"]} {"fin" if P["up"] == 1 else "fins"}: unit weight, 1/16 of the mix')
        w(f'N{c}{i}un {c}mix {t} vss vss nmos_lvt l=21n nfin={P["un"]} $ {P["un"]} {"fin" if P["un"] == 1 else "fins"}: unit weight, 1/16 of the mix')
        for n in (m0, m1, t):
            w(f'C{n} {n} vss {{0.15f*wire*cfac}}')
    w('')
    w(f'* {"data" if c == "d" else "edge"} core squaring')
    w(f'C{c}mix {c}mix vss {{0.15f*wire*cfac}}')
    w(f'N{c}1p {c}s1 {c}mix vdd vdd pmos_lvt l=21n nfin={P["i1p"]} $ {P["i1p"]} {"fin" if P["i1p"] == 1 else "fins"}: threshold sets duty cycle')
    w(f'N{c}1n {c}s1 {c}mix vss vss nmos_lvt l=21n nfin={P["i1n"]} $ {P["i1n"]} {"fin" if P["i1n"] == 1 else "fins"}: threshold sets duty cycle')
    w(f'C{c}s1 {c}s1 vss {{0.15f*wire*cfac}}')
    w(f'N{c}2p {c}s2 {c}s1 vdd vdd pmos_lvt l=21n nfin={P["i2p"]} $ {P["i2p"]} {"fin" if P["i2p"] == 1 else "fins"}: taper to output stage')
    w(f'N{c}2n {c}s2 {c}s1 vss vss nmos_lvt l=21n nfin={P["i2n"]} $ {P["i2n"]} {"fin" if P["i2n"] == 1 else "fins"}: taper to output stage')
    w(f'C{c}s2 {c}s2 vss {{0.15f*wire*cfac}}')
    w(f'N{c}3p {o_true} {c}s2 vdd vdd pmos_lvt l=21n nfin={P["i3p"]} $ {P["i3p"]} {"fin" if P["i3p"] == 1 else "fins"}: drives clkbuf input')
    w(f'N{c}3n {o_true} {c}s2 vss vss nmos_lvt l=21n nfin={P["i3n"]} $ {P["i3n"]} {"fin" if P["i3n"] == 1 else "fins"}: drives clkbuf input')
    w('* always-on pass gate stands in for the missing inverter so both outputs see the same delay')
    tg(f'{c}4', f'{c}s1', f'{c}s3', 'vdd', 'vss', P['tgo'], f'{P["tgo"]} {"fin" if P["tgo"] == 1 else "fins"}: delay match to {c}s2 stage')
    w(f'C{c}s3 {c}s3 vss {{0.15f*wire*cfac}}')
    w(f'N{c}5p {o_comp} {c}s3 vdd vdd pmos_lvt l=21n nfin={P["i4p"]} $ {P["i4p"]} {"fin" if P["i4p"] == 1 else "fins"}: drives clkbuf input')
    w(f'N{c}5n {o_comp} {c}s3 vss vss nmos_lvt l=21n nfin={P["i4n"]} $ {P["i4n"]} {"fin" if P["i4n"] == 1 else "fins"}: drives clkbuf input')
w('.ends pi')
open(out, 'w').write('\n'.join(L) + '\n')
print(sum(1 for l in L if l.startswith('N')), 'devices')

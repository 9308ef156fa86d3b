"""Sizes of the squarer leaf; writes cells/squarer.sch. Extra NAME=VALUE arguments override a size for a sweep."""

import sys
from schgen import Sheet

P = dict(wn0=1.0, wp0=2.0, wn1=1.0, wp1=2.0, wn2=2.0, wp2=6.0, wnx=0.5, wpx=1.5, wnm=0, wpm=0)
P.update({k: float(v) for k, v in (a.split('=') for a in sys.argv[2:])})

s = Sheet()
for kind, net in [('in', 'lo2p'), ('in', 'lo2n'), ('out', 'ck'), ('out', 'ckb'), ('io', 'vdd'), ('io', 'vss')]:
    s.port(kind, net)

for side, lo, out in [('P', 'lo2p', 'ck'), ('N', 'lo2n', 'ckb')]:
    k = side.lower()
    s.group('%s input: AC coupling, self-biased inverter, two buffers' % lo)
    s.cap('CIN' + side, lo, 'g' + k, 15.7, 15.7, '15.7 x 15.7 um: 0.5 pF, 6 MHz corner with R_F')
    s.res('RF' + side, 'a' + k, 'g' + k, 'vss', 49, 'L 49 um: 50 kOhm, barely loads the input')
    s.inv('0' + side, 'g' + k, 'a' + k, P['wn0'], P['wp0'],
          'W %g: biased at its trip point, sets most of the squarer current' % P['wn0'],
          'W %g: trip point near vdd/2' % P['wp0'])
    s.inv('1' + side, 'a' + k, 'b' + k, P['wn1'], P['wp1'],
          'W %g: restores the slow first-stage edge' % P['wn1'], 'W %g: same ratio as the input stage' % P['wp1'])
    s.inv('2' + side, 'b' + k, out, P['wn2'], P['wp2'],
          'W %g: drives the inputs of two muxes' % P['wn2'], 'W %g: three times the nfet, centres the ck and ckb crossing at tt' % P['wp2'])

s.group('weak cross-coupled pair holds the crossings together')
if P['wnm'] > 0:
    s.inv('XM1', 'bp', 'bn', P['wnm'], P['wpm'], 'W %g: weak, steers the buffer-1 crossing' % P['wnm'], 'W %g: weak keeper' % P['wpm'])
    s.inv('XM2', 'bn', 'bp', P['wnm'], P['wpm'], 'W %g: mirror of the other keeper' % P['wnm'], 'W %g: weak keeper' % P['wpm'])
s.inv('XO1', 'ck', 'ckb', P['wnx'], P['wpx'], 'W %g: a quarter of the output stage' % P['wnx'], 'W %g: a quarter of the output stage' % P['wpx'])
s.inv('XO2', 'ckb', 'ck', P['wnx'], P['wpx'], 'W %g: mirror, so ck and ckb see equal loads' % P['wnx'], 'W %g: a quarter of the output stage' % P['wpx'])
s.write(sys.argv[1])

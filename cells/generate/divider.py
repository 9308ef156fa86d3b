"""Sizes of the divider leaf; writes cells/divider.sch. Extra NAME=VALUE arguments override a size for a sweep."""

import sys
from schgen import Sheet

P = dict(wnt=1.0, wpt=2.0, wnf=1.0, wpf=2.0, wnk=0.42, wpk=0.42, wno=1.0, wpo=2.0, wnb=0.6, wpb=1.2)
P.update({k: float(v) for k, v in (a.split('=') for a in sys.argv[2:])})

s = Sheet()
for kind, net in [('in', 'ckr'), ('in', 'ckbr'), ('out', 'i'), ('out', 'ib'), ('out', 'q'), ('out', 'qb'),
                  ('io', 'vdd'), ('io', 'vss')]:
    s.port(kind, net)

s.group('master latch, transparent while ckr is low')
s.tg('TM', 'f', 'm', 'ckbr', 'ckr', P['wnt'], P['wpt'], 'W %g: input gate, sets D with the forward inverter' % P['wnt'], 'W %g: twice the nfet for a symmetric gate' % P['wpt'])
s.inv('FM', 'm', 'mb', P['wnf'], P['wpf'], 'W %g: forward inverter, D 133 ps at tt' % P['wnf'], 'W %g: equal rise and fall' % P['wpf'])
s.inv('KM', 'mb', 'mk', P['wnk'], P['wpk'], 'W %g: minimum keeper' % P['wnk'], 'W %g: minimum keeper' % P['wpk'])
s.tg('TKM', 'mk', 'm', 'ckr', 'ckbr', P['wnk'], P['wpk'], 'W %g: minimum, keeps m while ckr is high' % P['wnk'], 'W %g: minimum keeper gate' % P['wpk'])

s.group('slave latch, transparent while ckr is high')
s.tg('TS', 'mb', 's', 'ckr', 'ckbr', P['wnt'], P['wpt'], 'W %g: same as the master input gate' % P['wnt'], 'W %g: same as the master' % P['wpt'])
s.inv('FS', 's', 'sb', P['wnf'], P['wpf'], 'W %g: same as the master forward inverter' % P['wnf'], 'W %g: same as the master' % P['wpf'])
s.inv('KS', 'sb', 'sk', P['wnk'], P['wpk'], 'W %g: minimum keeper' % P['wnk'], 'W %g: minimum keeper' % P['wpk'])
s.tg('TKS', 'sk', 's', 'ckbr', 'ckr', P['wnk'], P['wpk'], 'W %g: minimum, keeps s while ckr is low' % P['wnk'], 'W %g: minimum keeper gate' % P['wpk'])

s.inv('FB', 'sb', 'f', P['wnb'], P['wpb'], 'W %g: drives the master input gate, so the master is not fed from a keeper' % P['wnb'], 'W %g: equal rise and fall' % P['wpb'])

s.group('output buffers, one gate load each')
s.inv('OI', 'sb', 'i', P['wno'], P['wpo'], 'W %g: drives one NOR input and wire' % P['wno'], 'W %g: equal rise and fall' % P['wpo'])
s.inv('OIB', 's', 'ib', P['wno'], P['wpo'], 'W %g: same as the i buffer' % P['wno'], 'W %g: same as the i buffer' % P['wpo'])
s.inv('OQ', 'mb', 'q', P['wno'], P['wpo'], 'W %g: same as the i buffer' % P['wno'], 'W %g: same as the i buffer' % P['wpo'])
s.inv('OQB', 'm', 'qb', P['wno'], P['wpo'], 'W %g: same as the i buffer' % P['wno'], 'W %g: same as the i buffer' % P['wpo'])
s.write(sys.argv[1])

"""Sizes of the pulsegen leaf; writes cells/pulsegen.sch. Extra NAME=VALUE arguments override a size for a sweep."""

import sys
from schgen import Sheet

P = dict(wns=1.0, wps=0.84, wu=0.42, wnb=0.84, wpb=2.0, wnt=0.84, wpt=2.5, wn1=1.2, wp1=2.0, wno=2.0, wpo=5.0,
         wnn=1.5, wpn=3.0, wna=2.5, wpa=0.6, wnp=1.2, wpp=1.82)
P.update({k: float(v) for k, v in (a.split('=') for a in sys.argv[2:])})
f = lambda v: '%g' % v

s = Sheet()
ports = [('in', n) for n in ['ck', 'ckb', 'i', 'ib', 'q', 'qb', 'dly0', 'dly1', 'dly2', 'tm',
                             'hold0', 'hold1', 'hold2', 'hold3']]
ports += [('out', n) for n in ['ckr', 'ckbr', 'p0', 'p1', 'p2', 'p3']] + [('io', 'vdd'), ('io', 'vss')]
for kind, net in ports:
    s.port(kind, net)

s.group('code decoder: codes 6 and 7 read as 5, tm deselects every path and the delayed clocks stay high')
for b in range(3):
    s.inv('DB%d' % b, 'dly%d' % b, 'dlyb%d' % b, 0.42, 0.42, 'W 0.42: static input', 'W 0.42: static input')
decode = {0: ['dly2', 'dly1', 'dly0', 'tm'], 1: ['dly2', 'dly1', 'dlyb0', 'tm'], 2: ['dly2', 'dlyb1', 'dly0', 'tm'],
          3: ['dly2', 'dlyb1', 'dlyb0', 'tm'], 4: ['dlyb2', 'dly1', 'dly0', 'tm']}
for k, ins in decode.items():
    s.nor('SEL%d' % k, ins, 'sel%d' % k, 0.42, 1.0, 'W 0.42: static select', 'W 1: four in series, settles the select within a few ns')
s.nor('LOW', ['dly1', 'dly0'], 'low00', 0.42, 0.42, 'W 0.42: static select', 'W 0.42: static select')
s.nor('SEL5', ['dlyb2', 'low00', 'tm'], 'sel5', 0.42, 0.42, 'W 0.42: static select', 'W 0.42: static select')


s.inv('TMB', 'tm', 'tmb', 0.42, 0.42, 'W 0.42: static test-mode input', 'W 0.42: static test-mode input')

s.group('inverted selects for the pass gates')
for k in range(6):
    s.inv('SB%d' % k, 'sel%d' % k, 'selb%d' % k, 0.42, 0.42, 'W 0.42: static select', 'W 0.42: static select')


def mux(tag, src, out, sels, selbs, hold, title):
    """Six gated paths, path k with k unit loads, each through its own pass gate onto one node."""
    x = tag.lower()
    s.group(title)
    for k in range(6):
        s.nand('%sA%d' % (tag, k), [src, sels[k]], '%sx%d' % (x, k), P['wns'], P['wps'],
               'W %s: path gate, only the selected path toggles' % f(P['wns']), 'W %s: path gate' % f(P['wps']))
        if k:
            w = k * P['wu']
            s.nfet('MN%sL%d' % (tag, k), 'vss', '%sx%d' % (x, k), 'vss', w,
                   'W %s: %d unit loads, one delay step each' % (f(w), k))
            s.pfet('MP%sL%d' % (tag, k), 'vdd', '%sx%d' % (x, k), 'vdd', w,
                   'W %s: pairs with the nfet load, so the step holds on both edges' % f(w))
        s.inv('%sB%d' % (tag, k), '%sx%d' % (x, k), '%sy%d' % (x, k), P['wnb'], P['wpb'],
              'W %s: restores the path polarity, drives the pass gate' % f(P['wnb']), 'W %s: fast rise, as the output stage' % f(P['wpb']))
        s.tg('%sT%d' % (tag, k), '%sy%d' % (x, k), x + 'm', sels[k], selbs[k], P['wnt'], P['wpt'],
             'W %s: pass gate, the same on every path' % f(P['wnt']), 'W %s: pass gate, the same on every path' % f(P['wpt']))
    s.pfet('MP%sH' % tag, x + 'm', hold, 'vdd', 0.42,
           'W 0.42: holds the shared node high when no path is selected (test mode)')
    s.inv('%sO1' % tag, x + 'm', x + 'o', P['wn1'], P['wp1'],
          'W %s: first output stage, small on the shared node' % f(P['wn1']), 'W %s: equal rise and fall' % f(P['wp1']))
    s.inv('%sO2' % tag, x + 'o', out, P['wno'], P['wpo'],
          'W %s: drives two NAND3 inputs, or the divider clock and two NAND3 inputs' % f(P['wno']),
          'W %s: fast rise, so the replica clock rises ahead of the delayed clock' % f(P['wpo']))


sels = ['sel%d' % k for k in range(6)]
selbs = ['selb%d' % k for k in range(6)]
mux('DC', 'ck', 'ckd', sels, selbs, 'tmb', 'delay mux for ck')
mux('DCB', 'ckb', 'ckbd', sels, selbs, 'tmb', 'delay mux for ckb')
mux('RC', 'ck', 'ckr', ['vdd'] + ['vss'] * 5, ['vss'] + ['vdd'] * 5, 'vdd', 'replica mux for ck, path 0 fixed')
mux('RCB', 'ckb', 'ckbr', ['vdd'] + ['vss'] * 5, ['vss'] + ['vdd'] * 5, 'vdd', 'replica mux for ckb, path 0 fixed')

s.group('delayed clocks inverted: each pulse starts on the edge that ended the one before')
s.inv('NCKD', 'ckd', 'ckdn', P['wnn'], P['wpn'], 'W %s: drives two NAND3 inputs' % f(P['wnn']), 'W %s: equal rise and fall' % f(P['wpn']))
s.inv('NCKBD', 'ckbd', 'ckbdn', P['wnn'], P['wpn'], 'W %s: same as the ckd inverter' % f(P['wnn']), 'W %s: equal rise and fall' % f(P['wpn']))

s.group('hold inputs for test mode')
for k in range(4):
    s.nand('H%d' % k, ['hold%d' % k, 'tm'], 'hb%d' % k, 0.42, 0.42, 'W 0.42: static hold path', 'W 0.42: static hold path')

s.group('phase gates: pk = divider.clock.inverted delayed clock, or holdk')
for k, (ckd, ckr, div) in enumerate([('ckdn', 'ckbr', 'i'), ('ckbdn', 'ckr', 'q'), ('ckdn', 'ckbr', 'ib'), ('ckbdn', 'ckr', 'qb')]):
    s.nand('A%d' % k, [ckd, ckr, div], 'u%d' % k, P['wna'], P['wpa'],
           'W %s: three in series, a fast pulse start' % f(P['wna']), 'W %s: slow on purpose, a pfet-limited pulse end offsets the longer steps at ss_cold' % f(P['wpa']))
    s.nand('P%d' % k, ['u%d' % k, 'hb%d' % k], 'p%d' % k, P['wnp'], P['wpp'],
           'W %s: slow on purpose, balances the slow gate rise in the quad' % f(P['wnp']), 'W %s: fast pulse start, sets the gap at code 3' % f(P['wpp']))
s.write(sys.argv[1])

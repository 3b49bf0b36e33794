#!/usr/bin/env python3
"""Put a cell's parameter defaults on the .subckt line of its xschem netlist.

xschem 3.4.7 writes a top cell's .subckt line without parameters. A cell schematic declares its
defaults where xschem keeps a symbol's, in the schematic's K block: K {template="size=4"}.
This step appends them, so that `X1 ... drv_slice size=2` is legal in ngspice.
Usage: subckt_params.py CELL.sch NETLIST.spice  (rewrites NETLIST in place; fails on a missing file
or a netlist with no .subckt line).
"""
import re
import sys


def declared_params(sch_text):
    m = re.search(r'^K \{(.*?)\}\s*$', sch_text, re.M | re.S)
    if not m:
        return ''
    t = re.search(r'template="([^"]*)"', m.group(1))
    return t.group(1).strip() if t else ''


def main(sch, net):
    params = declared_params(open(sch).read())
    lines = open(net).read().splitlines()
    hits = [i for i, l in enumerate(lines) if l.lower().startswith('.subckt ')]
    if len(hits) != 1:
        sys.exit(f'{net}: expected one .subckt line, found {len(hits)}')
    if params:
        lines[hits[0]] += ' ' + params
    open(net, 'w').write('\n'.join(lines) + '\n')


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])

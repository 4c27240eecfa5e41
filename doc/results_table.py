# the README's tables of results from a sign-off run's values.csv:
# python3 doc/results_table.py build/signoff/NAME, from the project's root
import csv, os, sys, tomllib, collections
run = sys.argv[1]
name = os.path.basename(run.rstrip('/'))
rows = collections.OrderedDict()
for r in csv.DictReader(open(f'{run}/spec/values.csv')):
    rows.setdefault(r['row'], []).append(r)
limits = collections.OrderedDict()
for f in [f'signoff/{name}.limits.toml', f'signoff/{name}.toml']:
    if not os.path.exists(f): continue
    for s in tomllib.load(open(f, 'rb')).get('spec', []):
        limits[s['name']] = s
corners = ['tt', 'ss_cold', 'ss_hot', 'ff_cold', 'ff_hot']
def val(v, unit):
    if unit == 'V' and 0 < abs(v) < 1e-3: return f'{v*1e6:.2f} uV'
    if v == 0: return '0'
    return f'{v:.5g}' if unit == 'V' else f'{v:.4g}'
def marg(m, unit):
    if unit == 'V': return f'{m*1e3:.1f} mV'
    return f'{m:.3g} {unit}'.strip()
out = []
for name, spec in limits.items():
    recs = rows.get(name)
    if not recs: continue
    lo, hi, unit = spec.get('min'), spec.get('max'), spec.get('unit', '')
    if lo is not None and hi is not None: lim = f'{lo:g} to {hi:g} {unit}'
    elif lo is not None: lim = f'at least {lo:g} {unit}'
    else: lim = f'at most {hi:g} {unit}'
    if hi == 0 and lo is None: lim = '0'
    cells = []; least = None
    for c in corners:
        vals = [float(r['value']) for r in recs if r['where'].split()[0] == c and r['value'] != '']
        if not vals: cells.append(''); continue
        a, b = min(vals), max(vals)
        ms = []
        if lo is not None: ms.append(a - lo)
        if hi is not None: ms.append(hi - b)
        m = min(ms)
        if least is None or m < least[0]: least = (m, c)
        txt = val(a, unit) if val(a, unit) == val(b, unit) else f'{val(a, unit)} to {val(b, unit)}'
        cells.append(txt if hi == 0 else f'{txt} ({marg(m, unit)})')
    tag = ' (stretch)' if spec.get('stretch') else ''
    last = 'none allowed' if hi == 0 and lo is None else f'{marg(least[0], unit)} at {least[1]}'
    out.append(f'| {name}{tag} | {lim.strip()} | ' + ' | '.join(cells) + f' | {last} |')
print('\n'.join(out))

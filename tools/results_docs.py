"""Fill the README's Results and Status sections and the datasheet's Characteristics and Known
limits from one clean-clone test run.

usage: python3 tools/results_docs.py CLONE LOG COMMIT DATE

CLONE is the clone the run was made in (its build/signoff/*/spec/values.csv and report.json are
read), LOG the output of its .ci/run (wall and CPU times, verdicts, the shell's real time), COMMIT
and DATE name the run. The templates are in doc/templates.
"""
import csv
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / 'doc' / 'templates'
CONFIGS = ['veesub', 'robustness', 'core']
FAULTS = {
    'mixer_trim_unit_doubled': "mixer_trim_unit_doubled (a DAC unit line copied from the next bit) fails the model's smallest gain step ({} dB against at least 0.15 dB)",
    'sar_trial_bit_on_keep': "sar_trial_bit_on_keep (a bracket moved in sar_trim's decision) fails the sar bench ({} failures)",
    'comparator_latch_uncrossed': "comparator_latch_uncrossed fails comparator_decides ({} wrong decisions)",
    'q_stage_dac_short': "q_stage_dac_short (the fixed part of the Q stage's IF DAC cut from 16 to 12 units) fails the mixer bench's I/Q gain row ({} dB)",
    'lo_phases_crossed': "lo_phases_crossed (two LO phases crossed in the core's layout) fails LVS",
}


def read_values(clone):
    values = {}
    for config in CONFIGS:
        path = clone / 'build' / 'signoff' / config / 'spec' / 'values.csv'
        for row in csv.DictReader(open(path)):
            values.setdefault((config, row['row']), []).append((row['where'], float(row['value'])))
    return values


def fill(template, values, clone):
    def pick(config, row, where):
        for place, value in values[(config, row)]:
            if place == where:
                return value
        raise KeyError(f'{config} {row} has no value at {where}')

    def span(config, row, prefix):
        found = [value for place, value in values[(config, row)] if place.startswith(prefix)]
        if not found:
            raise KeyError(f'{config} {row} has no value at {prefix}')
        return min(found), max(found)

    def printed(bench, corner, name):
        log = clone / 'build' / 'signoff' / 'veesub' / 'spec' / bench / corner / 'command.log'
        match = re.search(r'^' + name + r' = (\S+)$', log.read_text(), re.M)
        if not match:
            raise KeyError(f'{log} prints no {name}')
        return float(match.group(1))

    def substitute(match):
        kind, arguments, spec = match.group(1), match.group(2).split(','), match.group(3)
        if kind == 'K':
            return format(arguments[0], spec)
        if kind == 'v':
            value = pick(*arguments)
        elif kind == 'p':
            value = printed(*arguments)
        elif kind == 'lo':
            value = span(*arguments)[0]
        elif kind == 'hi':
            value = span(*arguments)[1]
        elif kind == 'MIN':
            value = min(v for _, v in values[tuple(arguments)])
        elif kind == 'MAX':
            value = max(v for _, v in values[tuple(arguments)])
        return format(value, spec)

    # the IIP3 margin over the -16 dBm goal at slow_cold
    template = re.sub(r'\{DIFF\|([^}]*)\}',
                      lambda m: format(pick('veesub', 'iip3', 'slow_cold') + 16, m.group(1)), template)
    return re.sub(r'\{(K|v|p|lo|hi|MIN|MAX):([^}|]+)\|([^}]*)\}', substitute, template)


def run_line(log):
    walls = dict(re.findall(r'^(\w+) wall time: (\d+) s$', log, re.M))
    cpu = re.search(r'make test CPU time: ([\d.]+) min \(user ([\d.]+), system ([\d.]+)\)', log)
    real = re.search(r'^real\s+(\d+)m([\d.]+)s', log, re.M)
    if not (cpu and real and all(name in walls for name in CONFIGS)):
        raise SystemExit('results_docs: the log lacks the wall times, the CPU time or the real time')
    seconds = int(real.group(1)) * 60 + float(real.group(2))
    limit = 'within' if seconds <= 7200 else 'beyond'
    return (f"It took {int(seconds // 60)} min {int(round(seconds % 60))} s of wall time under "
            f"`taskset -c 0,1` (core {walls['core']} s, robustness {walls['robustness']} s, veesub "
            f"{walls['veesub']} s) and {cpu.group(1)} CPU minutes (user {cpu.group(2)}, system "
            f"{cpu.group(3)}), against the plan's 100 minutes on 2 cores and 180 CPU minutes, and "
            f"{limit} the 120 minutes that CI allows (see Status).")


def fault_line(clone):
    items = {}
    for config in ['veesub', 'core']:
        report = json.load(open(clone / 'build' / 'signoff' / config / 'report.json'))
        for item in report['checks']['faults']['items']:
            items[item['name']] = item
    parts = []
    for name, text in FAULTS.items():
        item = items.get(name)
        if item is None or item['status'] != 'pass':
            raise SystemExit(f'results_docs: the planted fault {name} was not caught in this run')
        figure = re.search(r': (\S+)', item['text'])
        parts.append(text.format(figure.group(1) if figure else ''))
    return 'The planted faults were caught in the same run: ' + ', '.join(parts[:-1]) + ', and ' + parts[-1] + '.'


def verdict_line(log):
    verdicts = re.findall(r'^(SIGNOFF \w+ \w+)', log, re.M)
    if len(verdicts) != len(CONFIGS):
        raise SystemExit(f'results_docs: {len(verdicts)} verdicts in the log, {len(CONFIGS)} wanted')
    return (f"In the run above the configurations ended: {'; '.join(verdicts)}. A configuration that "
            "ends SIGNOFF OPEN is open only on the rows that signoff/pending lists, and is not signed off.")


def replace_between(text, start, stop, new):
    first = text.index(start)
    last = text.index(stop) if stop else len(text)
    return text[:first] + new + text[last:]


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    clone, log_path, commit, date = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3], sys.argv[4]
    log = log_path.read_text()
    values = read_values(clone)

    results = fill((TEMPLATES / 'results.md').read_text(), values, clone)
    results = (results.replace('{DATE}', date).replace('{COMMIT}', commit)
               .replace('@RUNLINE@', run_line(log)).replace('@FAULTS@', fault_line(clone))
               .replace('@VERDICTS@', verdict_line(log)))
    status = fill((TEMPLATES / 'status.md').read_text(), values, clone)
    readme = (ROOT / 'README.md').read_text()
    readme = replace_between(readme, '## Results', '## Using it', results + status)
    (ROOT / 'README.md').write_text(readme)

    sheet = (ROOT / 'doc' / 'datasheet.rst').read_text()
    characteristics = fill((TEMPLATES / 'characteristics.rst').read_text(), values, clone)
    characteristics = characteristics.replace('{DATE}', date).replace('{COMMIT}', commit)
    sheet = replace_between(sheet, 'Characteristics\n---', 'Gain against trim code\n---', characteristics)
    sheet = replace_between(sheet, 'Known limits\n---', None,
                            fill((TEMPLATES / 'limits.rst').read_text(), values, clone))
    (ROOT / 'doc' / 'datasheet.rst').write_text(sheet)


if __name__ == '__main__':
    main()

"""Write the configuration of the full-extraction comparison from signoff/rectifier.toml.

The comparison (make rc_compare, doc/layout.md) runs the power bench on signoff's own resistance
extraction of the block. Its configuration is this file's output, made from the signed-off one, so
that the two differ only in the rectifier's netlist and in the power bench's time-out: the line
`extracted = "..."` of the rectifier's [[cell]] becomes `parasitics = "rc"`, and the power bench's
`minutes` becomes the value given. Anything else that the two would need to differ by is refused.
"""
import argparse
import re
import sys


class ConfigError(Exception):
    pass


def rc_config(text, minutes):
    """The configuration text with the rectifier on signoff's rc extraction."""
    blocks = re.split(r'(?m)^(?=\[\[?)', text)
    cells = bench = 0
    out = []
    for block in blocks:
        head = block.split('\n', 1)[0].strip()
        if head == '[[cell]]' and re.search(r'(?m)^name\s*=\s*"rectifier"[ \t]*$', block):
            found = re.findall(r'(?m)^extracted\s*=\s*"[^"]*"[ \t]*$', block)
            if len(found) != 1:
                raise ConfigError('the rectifier cell has %d extracted lines, not one' % len(found))
            if re.search(r'(?m)^parasitics\s*=', block):
                raise ConfigError('the rectifier cell already names its parasitics')
            block = re.sub(r'(?m)^extracted\s*=\s*"[^"]*"[ \t]*$', 'parasitics = "rc"', block)
            cells += 1
        elif head == '[[bench]]' and re.search(r'(?m)^name\s*=\s*"power"[ \t]*$', block):
            found = re.findall(r'(?m)^minutes\s*=\s*\d+[ \t]*$', block)
            if len(found) != 1:
                raise ConfigError('the power bench has %d minutes lines, not one' % len(found))
            block = re.sub(r'(?m)^minutes\s*=\s*\d+[ \t]*$', 'minutes = %d' % minutes, block)
            bench += 1
        out.append(block)
    if cells != 1:
        raise ConfigError('found %d [[cell]] blocks named rectifier, not one' % cells)
    if bench != 1:
        raise ConfigError('found %d [[bench]] blocks named power, not one' % bench)
    head = ('# made by post/rc_config.py from the signed-off configuration; the rectifier is on\n'
            '# signoff\'s full rc extraction and the power bench may take %d minutes\n' % minutes)
    return head + ''.join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    parser.add_argument('config')
    parser.add_argument('-o', '--output', required=True)
    parser.add_argument('--minutes', type=int, default=300)
    args = parser.parse_args(argv)
    if args.minutes <= 0:
        parser.error('--minutes must be positive')
    try:
        with open(args.config) as handle:
            text = handle.read()
        result = rc_config(text, args.minutes)
    except (OSError, ConfigError) as error:
        print('rc_config: %s' % error, file=sys.stderr)
        return 1
    with open(args.output, 'w') as handle:
        handle.write(result)
    return 0


if __name__ == '__main__':
    sys.exit(main())

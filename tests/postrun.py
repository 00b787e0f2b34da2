# ------------------------------------------------------------------------------
# postrun.py
# Runs a bench's post on a folder of test waveforms and reads what it printed
# ------------------------------------------------------------------------------

import re

from duiband import post


def run(capsys, bench, folder):
    code = post.main([bench, str(folder)])
    captured = capsys.readouterr()
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = (\S+)$", captured.out, re.M))
    return code, figures, captured


def passes(capsys, bench, folder):
    code, figures, captured = run(capsys, bench, folder)
    assert code == 0, captured.err
    return figures, captured.out


def fails(capsys, bench, folder, message):
    code, figures, captured = run(capsys, bench, folder)
    assert code == 1
    assert figures == {}
    assert message in captured.err

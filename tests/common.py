import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIXTURES = os.path.join(ROOT, "tests", "fixtures")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class Miss(AssertionError):
    pass


def check(cond, reason):
    if not cond:
        raise Miss(reason)


def near(got, want, tol, what):
    check(isinstance(got, (int, float)) and abs(got - want) <= tol,
          "%s: read %s, expected %.6g +/- %.3g" % (what, got, want, tol))


@contextlib.contextmanager
def scratch():
    d = tempfile.mkdtemp(prefix="wendac-unit-")
    try:
        yield d
    finally:
        shutil.rmtree(d, ignore_errors=True)


def run(args, env=None, cwd=None):
    """a project script in a child python; returns (exit status, stdout + stderr); env None unsets"""
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e["PYTHONDONTWRITEBYTECODE"] = "1"
    for k, v in (env or {}).items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = v
    p = subprocess.run([sys.executable] + args, cwd=cwd or ROOT, env=e, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, timeout=60)
    return p.returncode, p.stdout


def figures(out):
    found = {}
    for name, value in FIGURE.findall(out):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = value
    return found


def last(out):
    lines = [x for x in out.strip().splitlines() if x.strip()]
    return lines[-1][:160] if lines else "(no output)"


def must_fail(status, out, names):
    """a run on a broken input: non-zero exit, and none of its figures printed"""
    printed = [n for n in names if re.search(r"^%s = " % n, out, re.M)]
    check(status != 0, "exit 0 on a broken input; printed %s" % (printed or last(out)))
    check(not printed, "exit %d but printed %s" % (status, ", ".join(printed)))


def call(fn, *args):
    """an in-process call of a bench function: ('value', result) or ('exit', message)"""
    buf = io.StringIO()
    try:
        with contextlib.redirect_stdout(buf):
            return "value", fn(*args)
    except SystemExit as ex:
        return "exit", (buf.getvalue().strip() or str(ex.code))
    except Exception as ex:
        return "exit", "%s: %s" % (type(ex).__name__, ex)


def must_raise(fn, *args):
    kind, got = call(fn, *args)
    check(kind == "exit", "returned %r on a broken input" % (got,))

"""Reader for ngspice raw files (binary and ascii), as written by `write` or `ngspice -r`.

A raw file holds one or more plots. Each plot is a header of `Key: value` lines, a
`Variables:` list (index, name, type), then `Binary:` (points x variables doubles,
native little-endian; complex plots hold re, im pairs) or `Values:` (per point: the index,
then one value per variable; complex values as `re,im`).

Vectors are kept by lower-case name; lookups accept a node with or without `v(...)`.
Anything missing, short or malformed raises RawError naming the file and the fault.
"""

import os

import numpy as np

__all__ = ["RawError", "Plot", "read_raw", "read_tran"]


class RawError(ValueError):
    """A raw file that is missing, truncated or garbled, or lacks a vector."""


class Plot:
    """One plot of a raw file: vectors by lower-case name, the first being the scale."""

    def __init__(self, path, name, flags, names, data):
        self.path = path
        self.name = name              # e.g. 'transient analysis'
        self.flags = flags            # e.g. {'real'}
        self.names = names            # lower-case, file order
        self.data = data              # name -> 1-D ndarray (float or complex)

    @property
    def scale(self):
        """The scale vector (time, frequency, ...): the first variable."""
        return self.data[self.names[0]]

    @property
    def is_transient(self):
        return self.names[0] == "time"

    def key(self, name):
        """The stored name for `name` ('out' finds 'v(out)' and back), or None."""
        n = name.strip().lower()
        cands = [n]
        if n.startswith("v(") and n.endswith(")"):
            cands.append(n[2:-1])
        elif "(" not in n:
            cands.append("v(%s)" % n)
        for c in cands:
            if c in self.data:
                return c
        return None

    def __contains__(self, name):
        return self.key(name) is not None

    def __getitem__(self, name):
        k = self.key(name)
        if k is None:
            raise RawError("%s: plot '%s' has no vector '%s' (it has: %s)"
                           % (self.path, self.name, name, ", ".join(self.names)))
        return self.data[k]


def _is_number(tok):
    try:
        float(tok)
        return True
    except ValueError:
        return False


def _fail(path, what):
    raise RawError("%s: %s" % (path, what))


def _header(path, buf, pos, iplot):
    """Parse one plot header from buf[pos:]; return (fields, variables, data_pos, kind)."""
    fields = {}
    variables = []
    while True:
        end = buf.find(b"\n", pos)
        if end < 0:
            _fail(path, "plot %d: header ends without 'Binary:' or 'Values:' "
                  "(truncated or not a raw file)" % iplot)
        line = buf[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, sep, val = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            return fields, variables, pos, key
        if not sep:
            _fail(path, "plot %d: garbled header line %r" % (iplot, line[:60]))
        if key == "variables":
            try:
                nvar = int(fields["no. variables"])
            except (KeyError, ValueError):
                _fail(path, "plot %d: 'Variables:' without a valid 'No. Variables:'" % iplot)
            for i in range(nvar):
                end = buf.find(b"\n", pos)
                if end < 0:
                    _fail(path, "plot %d: variable list truncated" % iplot)
                cols = buf[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(cols) < 3 or cols[0] != str(i):
                    _fail(path, "plot %d: garbled variable line %d: %r"
                          % (iplot, i, " ".join(cols)[:60]))
                variables.append(cols[1].lower())
            continue
        if iplot == 1 and not fields and key != "title":
            _fail(path, "not an ngspice raw file (first line %r)" % line[:60])
        fields[key] = val.strip()


def _plot(path, buf, pos, iplot):
    """Parse one plot starting at buf[pos]; return (Plot, position after it)."""
    fields, names, pos, kind = _header(path, buf, pos, iplot)
    try:
        npts = int(fields["no. points"])
        nvar = int(fields["no. variables"])
    except (KeyError, ValueError):
        _fail(path, "plot %d: missing or garbled 'No. Points:' / 'No. Variables:'" % iplot)
    if nvar < 1 or len(names) != nvar:
        _fail(path, "plot %d: %d variables listed, header says %d" % (iplot, len(names), nvar))
    if len(set(names)) != nvar:
        _fail(path, "plot %d: duplicate variable names" % iplot)
    flags = set(fields.get("flags", "").lower().split())
    cplx = "complex" in flags
    if not cplx and "real" not in flags:
        _fail(path, "plot %d: flags %r are neither real nor complex"
              % (iplot, fields.get("flags", "")))
    width = 2 if cplx else 1                      # doubles per value
    if npts < 1:
        _fail(path, "plot %d: no points" % iplot)

    if kind == "binary":
        nbytes = 8 * width * nvar * npts
        have = len(buf) - pos
        if have < nbytes:
            _fail(path, "plot %d truncated: header says %d points, data holds %.1f"
                  % (iplot, npts, have / (8.0 * width * nvar)))
        arr = np.frombuffer(buf, dtype="<f8", count=width * nvar * npts, offset=pos)
        pos += nbytes
    else:
        nxt = buf.find(b"\nTitle:", pos)
        stop = len(buf) if nxt < 0 else nxt + 1
        tokens = buf[pos:stop].replace(b",", b" ").split()
        per = 1 + width * nvar                    # index + values
        if buf[stop - 1:stop] not in (b"\n", b"\r"):
            _fail(path, "plot %d truncated: the last value is cut off (no line end)" % iplot)
        try:
            vals = np.array(tokens, dtype=float)
        except ValueError:
            bad = next(i for i, tok in enumerate(tokens) if not _is_number(tok))
            _fail(path, "plot %d garbled: %r in point %d is not a number"
                  % (iplot, tokens[bad].decode("latin-1")[:30], bad // per))
        if len(vals) < per * npts:
            _fail(path, "plot %d truncated: header says %d points, data holds %.1f"
                  % (iplot, npts, len(vals) / float(per)))
        if len(vals) > per * npts:
            _fail(path, "plot %d garbled: %d values where %d points need %d"
                  % (iplot, len(vals), npts, per * npts))
        tab = vals.reshape(npts, per)
        if not np.array_equal(tab[:, 0], np.arange(npts)):
            bad = int(np.argmax(tab[:, 0] != np.arange(npts)))
            _fail(path, "plot %d garbled: point %d is numbered %g" % (iplot, bad, tab[bad, 0]))
        arr = tab[:, 1:]
        pos = stop

    arr = np.asarray(arr, dtype=float).reshape(npts, nvar, width)
    if not np.all(np.isfinite(arr)):
        _fail(path, "plot %d garbled: non-finite values" % iplot)
    data = {}
    for i, n in enumerate(names):
        col = arr[:, i, :]
        data[n] = (col[:, 0] + 1j * col[:, 1]) if cplx else col[:, 0].copy()
    plot = Plot(path, fields.get("plotname", "").lower(), flags, names, data)
    if plot.is_transient:
        t = data["time"].real
        if npts > 1 and np.any(np.diff(t) < 0):
            _fail(path, "plot %d garbled: time is not monotonic" % iplot)
        data["time"] = t
    return plot, pos


def read_raw(path):
    """All plots of the ngspice raw file at `path`, in file order."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as fh:
            buf = fh.read()
    except OSError as exc:
        _fail(path, "cannot read: %s" % (exc.strerror or exc))
    if not buf.strip():
        _fail(path, "empty file")
    plots = []
    pos = 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        plot, pos = _plot(path, buf, pos, len(plots) + 1)
        plots.append(plot)
        while pos < len(buf) and buf[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
        if pos < len(buf) and not buf.startswith(b"Title:", pos):
            _fail(path, "garbled: %d unexpected bytes after plot %d"
                  % (len(buf) - pos, len(plots)))
    return plots


def read_tran(path):
    """The one transient plot of the raw file at `path` (an error if none or several)."""
    plots = [p for p in read_raw(path) if p.is_transient]
    if len(plots) != 1:
        _fail(os.fspath(path), "%d transient plots, need exactly one" % len(plots))
    return plots[0]

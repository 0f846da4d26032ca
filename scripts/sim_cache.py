#!/usr/bin/env python3
"""A content-keyed store of ngspice runs: two sign-off benches that simulate the same deck on the
same netlist at the same corner (the block decks of the benches model and model_records) run it
once.

A run's key is the SHA-256 of its deck (run.sp) with the lines that include the corner's header
and netlist taken out, the text of that header and netlist less their comment lines (which name
the bench they were written for), each other file the deck names
(the logic's compiled image where it co-simulates the logic), the size and time of each kit
file that the header includes, and ngspice's version. The first process to take a key's lock
runs ngspice in its own run folder and stores the folder's files under the key; a process that
finds the key stored waits for the lock and copies the files into its run folder, with a
note, cached_from.txt, naming the run that made them. A run that fails is not stored.
"""
import fcntl
import hashlib
import os
import re
import shutil
import subprocess

_VERSION = None


def ngspice_version():
    """ngspice's version line (read once)."""
    global _VERSION
    if _VERSION is None:
        p = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        lines = [ln for ln in (p.stdout + p.stderr).splitlines() if "ngspice-" in ln]
        if p.returncode != 0 or not lines:
            raise RuntimeError("sim_cache: ngspice -v printed no version")
        _VERSION = lines[0].strip()
    return _VERSION


def run_key(deck_text, header, netlist, files=(), version=None):
    """The key of a run: deck_text (the composed run.sp), the header and netlist files that it
    includes, files (other files it reads), the kit files that the header includes."""
    h = hashlib.sha256()
    inc = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
    skip = {os.path.abspath(header), os.path.abspath(netlist)}
    for line in deck_text.splitlines():
        m = inc.match(line)
        if m and os.path.abspath(m.group(1).strip("\"'")) in skip:
            continue
        h.update(line.encode() + b"\n")
    for path in (header, netlist):
        # their comment lines left out: a header or netlist names the bench it was written for
        with open(path, "rb") as f:
            h.update(b"\0file\0")
            for line in f:
                if not line.lstrip().startswith(b"*"):
                    h.update(line)
    for path in files:
        with open(path, "rb") as f:
            h.update(b"\0file\0" + f.read())
    with open(header) as f:
        for line in f:
            m = inc.match(line)
            if m:
                st = os.stat(m.group(1).strip("\"'"))
                h.update(f"\0kit\0{m.group(1)} {st.st_size} {st.st_mtime_ns}".encode())
    h.update(b"\0ngspice\0" + (version or ngspice_version()).encode())
    return h.hexdigest()


def _files(folder):
    return [n for n in sorted(os.listdir(folder))
            if os.path.isfile(os.path.join(folder, n)) and not os.path.islink(os.path.join(folder, n))]


def run(run_dir, key, store, command=("ngspice", "-b", "run.sp")):
    """Run command in run_dir (its output in run.log) unless store holds key's files, which are
    then copied in. Returns (exit status, whether the files came from the store)."""
    os.makedirs(store, exist_ok=True)
    kept = os.path.join(store, key)
    with open(os.path.join(store, key + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if os.path.isfile(os.path.join(kept, "run.log")):
                for n in _files(kept):
                    if n != "run.sp":
                        shutil.copyfile(os.path.join(kept, n), os.path.join(run_dir, n))
                return 0, True
            with open(os.path.join(run_dir, "run.log"), "w") as log:
                rc = subprocess.call(list(command), cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
            if rc == 0:
                tmp = kept + ".part"
                shutil.rmtree(tmp, ignore_errors=True)
                os.makedirs(tmp)
                for n in _files(run_dir):
                    shutil.copyfile(os.path.join(run_dir, n), os.path.join(tmp, n))
                with open(os.path.join(tmp, "cached_from.txt"), "w") as f:
                    f.write(os.path.abspath(run_dir) + "\n")
                os.replace(tmp, kept)
            return rc, False
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)

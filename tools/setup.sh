#!/usr/bin/env bash
# Set-up for `make` on a fresh machine (README, "Set-up and use"): the Debian tools the views
# and benches run, where missing, and a venv in the clone (.venv) with the package and its
# pinned dependencies (pyproject.toml). Make runs it through the stamp .venv/setup.done, so it
# runs again only when pyproject.toml or this file changes.
set -euo pipefail
cd "$(dirname "$0")/.."

fail() {
    echo "setup: $*" >&2
    exit 1
}

# Tools from Debian where missing: tool name, Debian package.
missing=()
for pair in magic:magic netgen:netgen-lvs ngspice:ngspice iverilog:iverilog; do
    command -v "${pair%%:*}" >/dev/null || missing+=("${pair#*:}")
done
if [ "${#missing[@]}" -gt 0 ]; then
    [ "$(id -u)" -eq 0 ] || fail "missing ${missing[*]}: install them from Debian (as root: apt-get install ${missing[*]})"
    echo "setup: installing ${missing[*]} from Debian"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update
    apt-get install -y "${missing[@]}"
fi
for tool in magic netgen ngspice iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH, even after installing"
done

# The package and its pinned dependencies, in a venv inside the clone. Python 3.11 or newer.
python=python3
if ! "$python" -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null; then
    python=/usr/bin/python3
fi
"$python" -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null ||
    fail "no Python 3.11 or newer (python3, /usr/bin/python3)"
"$python" -m venv .venv
.venv/bin/python -m pip install --disable-pip-version-check -q -e .
touch .venv/setup.done
echo "setup: .venv ready ($(.venv/bin/python --version))"

#!/usr/bin/env bash
# Create the klayout-pex venv idempotently (klayout-pex installs only on Python 3.12).
# Venv: $FIDRAIL_KPEX_VENV, else <repo>/build/venv-kpex. Version: KPEX_VERSION, the one
# fidrail/verification/kpex_driver.py is written against (it reaches into kpex internals).
set -euo pipefail
here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
repo="$(cd "$here/../.." && pwd)"
venv="${FIDRAIL_KPEX_VENV:-${FIDRAIL_BUILD:-$repo/build}/venv-kpex}"
KPEX_VERSION=0.6.12
spec="klayout-pex==$KPEX_VERSION"

if [ -x "$venv/bin/kpex" ] && "$venv/bin/kpex" --version 2>&1 | grep -q " $KPEX_VERSION\b"; then
    echo "klayout-pex already in $venv: $("$venv/bin/kpex" --version 2>&1 | head -1)"
    exit 0
fi

py="${FIDRAIL_KPEX_PYTHON:-}"
if [ -z "$py" ]; then
    if command -v pyenv >/dev/null 2>&1 && [ -x "$(pyenv root)/versions/3.12.1/bin/python" ]; then
        py="$(pyenv root)/versions/3.12.1/bin/python"
    elif command -v python3.12 >/dev/null 2>&1; then
        py="$(command -v python3.12)"
    else
        echo "install_kpex.sh: no Python 3.12 (pyenv 3.12.1 or python3.12); set FIDRAIL_KPEX_PYTHON" >&2
        exit 1
    fi
fi

rm -rf "$venv"
mkdir -p "$(dirname "$venv")"
"$py" -m venv "$venv"
"$venv/bin/python" -m pip install --quiet --upgrade pip
"$venv/bin/python" -m pip install --quiet "$spec" "klayout==$(sed -n "s/^klayout==//p" "$repo/requirements.txt")"
"$venv/bin/kpex" --version >/dev/null 2>&1 || { echo "install_kpex.sh: kpex does not run in $venv" >&2; exit 1; }
echo "klayout-pex installed in $venv: $("$venv/bin/kpex" --version 2>&1 | head -1)"

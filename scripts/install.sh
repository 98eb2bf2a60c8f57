#!/usr/bin/env bash
# Install the packages the project needs
set -euo pipefail

packages=(make rsync python3-numpy python3-pytest python3-pip python3-matplotlib)
python=${PYTHON:-/usr/bin/python3}

# Find what is missing
missing=()
for package in "${packages[@]}"; do
    if ! dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed"; then
        missing+=("$package")
    fi
done

# Install them from Debian's archive
if [ ${#missing[@]} -eq 0 ]; then
    echo "install: every Debian package is present"
else
    echo "install: installing ${missing[*]}"
    if [ "$(id -u)" -ne 0 ]; then
        echo "install: run as root, or install ${missing[*]} by hand" >&2
        exit 1
    fi
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}" >/dev/null
fi

# Install gdstk for the layout script, which Debian does not package
if "$python" -c "import gdstk" 2>/dev/null; then
    echo "install: gdstk is present"
else
    echo "install: installing gdstk 1.0.2 from PyPI"
    "$python" -m pip install -q --break-system-packages gdstk==1.0.2
fi
# Install numba for the model, built against Debian's numpy 2.2
if "$python" -c "import numba" 2>/dev/null; then
    echo "install: numba is present"
else
    echo "install: installing numba 0.61.2 from PyPI"
    "$python" -m pip install -q --break-system-packages numba==0.61.2
fi
echo "install: done"

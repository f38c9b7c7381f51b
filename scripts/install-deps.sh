#!/usr/bin/env bash
# Installs the Debian packages that the build, the tests and the plots need, where missing.
set -euo pipefail

packages=(cmake g++ make libeigen3-dev libgtest-dev libcli11-dev libtomlplusplus-dev
          nlohmann-json3-dev libssl-dev ngspice gnuplot-nox)

missing=()
for package in "${packages[@]}"; do
  if ! dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed"; then
    missing+=("$package")
  fi
done

# ngspice may come from the machine's own install rather than Debian's package
if [ ${#missing[@]} -gt 0 ] && command -v ngspice >/dev/null; then
  filtered=()
  for package in "${missing[@]}"; do
    [ "$package" = ngspice ] || filtered+=("$package")
  done
  missing=("${filtered[@]+"${filtered[@]}"}")
fi

if [ ${#missing[@]} -eq 0 ]; then
  exit 0
fi

echo "installing: ${missing[*]}"
sudo_cmd=()
[ "$(id -u)" -eq 0 ] || sudo_cmd=(sudo)
"${sudo_cmd[@]}" apt-get update -qq
DEBIAN_FRONTEND=noninteractive "${sudo_cmd[@]}" apt-get install -y -qq --no-install-recommends "${missing[@]}"

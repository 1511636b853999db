#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="$root/build/cosim"
vvp_file="$out/orcbiquad_ctrl_cosim.vvp"

# ngspice shim libraries
if ! ngspice_bin="$(command -v ngspice)"; then
  echo "build.sh: ngspice not found" >&2
  exit 1
fi
ngspice_lib="$(cd "$(dirname "$ngspice_bin")/../lib/ngspice" && pwd)"
for file in ivlng.so ivlng.vpi; do
  if [[ ! -f "$ngspice_lib/$file" ]]; then
    echo "build.sh: $ngspice_lib/$file not found, ngspice lacks Icarus support" >&2
    exit 1
  fi
done

mkdir -p "$out"

iverilog -g2012 -s orcbiquad_ctrl_cosim -I "$root/rtl" -o "$vvp_file" \
  "$root/benches/cosim/orcbiquad_ctrl_cosim.sv" \
  "$root/rtl/orcbiquad_sync.sv" \
  "$root/rtl/orcbiquad_search_choice.sv" \
  "$root/rtl/orcbiquad_ctrl.sv"

# model card for the decks
# d_cosim passes sim_args to vvp without expanding variables, so the card holds
# the absolute path. Decks include the card through $ROOT, which ngspice does
# expand in .include paths.
cat > "$out/orcbiquad_ctrl_cosim.inc" <<CARD
* orcbiquad_ctrl through d_cosim and Icarus, written by benches/cosim/build.sh
.model orcbiquad_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$vvp_file"]
CARD

echo "build.sh: $vvp_file"
echo "build.sh: $out/orcbiquad_ctrl_cosim.inc"

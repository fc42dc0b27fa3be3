#!/usr/bin/env bash
# Liberty samples of one cell at every corner of the library
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
cell=${1:-INVx1_ASAP7_75t_R}
corners=$(sed -n '/^\[library\]/,/^\[/s/^corners = //p' prong.toml)
if [ -z "$corners" ]; then
  echo "samples: no corners in [library] of prong.toml" >&2
  exit 1
fi

# collect the cell alone from the build's session records, in a project folder of its own
scratch=$root/build/samples
rm -rf "$scratch"
mkdir -p "$scratch/build"
ln -s "$root/build/runs" "$scratch/build/runs"
cat > "$scratch/prong.toml" <<TOML
[library]
cells = ["$cell"]
corners = $corners
specification = "$root/signoff/asap7.limits.toml"
grids = "$root/grids/asap7.toml"
TOML
echo "samples: collecting $cell at $corners"
# run prong from PATH, so that the header of each library names no folder of this machine
(cd "$scratch" && PATH="$root/target/release:$PATH" prong characterise --project . --collect)

# copy each corner's library beside this script
for corner in $(echo "$corners" | tr -d '[]",'); do
  cp "$scratch/build/lib/$corner/prong_$corner.lib" "samples/${cell}_$corner.lib"
  echo "samples: samples/${cell}_$corner.lib"
done

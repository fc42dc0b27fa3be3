#!/usr/bin/env bash
# Yosys mapping of PRONG libraries
set -euo pipefail
export LC_ALL=C

usage() {
  echo "usage: synth/map.sh [--design FILE] [--out DIR] LIB..." >&2
  exit 2
}

root=$(cd "$(dirname "$0")/.." && pwd)
script=$root/synth/map.ys
design=$root/synth/designs/adder4.v
out=$root/build/synth
yosys=${YOSYS:-yosys}
yosys_limit=${MAP_YOSYS_LIMIT:-600}

# Read the options
while (($#)); do
  case $1 in
    --design) (($# >= 2)) || usage; design=$2; shift 2 ;;
    --out) (($# >= 2)) || usage; out=$2; shift 2 ;;
    --) shift; break ;;
    -*) usage ;;
    *) break ;;
  esac
done
(($#)) || usage
libs=("$@")

# Check the tools and inputs shared by every library
for tool in "$yosys" jq; do
  if ! command -v "$tool" >/dev/null; then
    echo "map: $tool not found" >&2
    exit 1
  fi
done
for file in "$script" "$design"; do
  if [[ ! -f $file || ! -r $file ]]; then
    echo "map: cannot read $file" >&2
    exit 1
  fi
done

# Name each run after its corner (prong_tt.lib gives tt)
declare -A seen=()
names=()
for lib in "${libs[@]}"; do
  name=$(basename "$lib")
  name=${name%.lib}
  name=${name#prong_}
  if [[ -n ${seen[$name]:-} ]]; then
    echo "map: $lib and ${seen[$name]} would share $out/$name" >&2
    exit 1
  fi
  seen[$name]=$lib
  names+=("$name")
done

# Record a failed library
failed=()

fail() {
  echo "map: FAILED $1: $2" >&2
  failed+=("$1")
}

map_one() {
  local lib=$1 name=$2
  local dir=$out/$name
  local start=$EPOCHREALTIME

  echo "map: $lib -> $dir"
  if [[ ! -f $lib || ! -r $lib ]]; then
    fail "$lib" "Liberty file is missing or unreadable"
    return
  fi

  # List the cells the Liberty defines
  local cells
  cells=$(sed -n -E 's/^[[:space:]]*cell[[:space:]]*\([[:space:]]*"?([^")[:space:]]+)"?[[:space:]]*\).*/\1/p' "$lib" | sort -u)
  if [[ -z $cells ]]; then
    fail "$lib" "no cell group found in the Liberty file"
    return
  fi

  # Prepare the run folder
  mkdir -p "$dir"
  rm -rf "$dir"/{cells.lib,design.v,mapped.v,mapped.json,yosys.log,yosys.out,tmp}
  mkdir "$dir/tmp"
  cp "$lib" "$dir/cells.lib"
  cp "$design" "$dir/design.v"

  # Run Yosys
  # Its temporary folders go into the run folder, because a failed ABC run
  # leaves them behind. Yosys 0.69 keeps one ABC process for several runs and
  # waits for its prompt; with TERM unset or dumb, as in CI, it waited forever
  # after the second ABC run under cargo test, so TERM is set here. The time
  # limit only turns any such hang into a failure.
  local status=0
  (cd "$dir" && TERM=xterm TMPDIR=$PWD/tmp timeout "$yosys_limit" "$yosys" -q -l yosys.log -s "$script") >"$dir/yosys.out" 2>&1 || status=$?
  if ((status == 124)); then
    fail "$lib" "yosys did not finish within $yosys_limit s (hang guard)"
    return
  fi

  # Read the cell types of the netlist
  local types=""
  if [[ -f $dir/mapped.json ]]; then
    if ! types=$(jq -r '.modules[] | .cells // {} | .[] | .type' "$dir/mapped.json" | sort); then
      fail "$lib" "cannot read the netlist $dir/mapped.json"
      return
    fi
  fi

  # Report cells that are not in the Liberty
  local foreign
  foreign=$(awk '
    NR == FNR { known[$0]; next }
    $0 != "" && !($0 in known) { if (!($0 in count)) order[++n] = $0; count[$0]++ }
    END { for (i = 1; i <= n; i++) printf "%s%s %d", (i > 1 ? ", " : ""), order[i], count[order[i]] }
  ' <(echo "$cells") <(echo "$types"))
  if [[ -n $foreign ]]; then
    fail "$lib" "cells not in the library remain ($foreign)"
    return
  fi

  # Report a failed Yosys run
  if ((status != 0)); then
    local reason
    reason=$(grep -h -o 'ERROR:.*' "$dir/yosys.log" "$dir/yosys.out" 2>/dev/null | head -n 1 || true)
    fail "$lib" "yosys exited with status $status (${reason:-no ERROR line})"
    sed -n '1,10s/^/  /p' "$dir/yosys.out" >&2
    echo "  log: $dir/yosys.log" >&2
    return
  fi
  if [[ ! -f $dir/mapped.json ]]; then
    fail "$lib" "yosys wrote no netlist"
    return
  fi
  if [[ -z $types ]]; then
    fail "$lib" "no cell was mapped"
    return
  fi

  # Print the cell count by type
  local count summary
  count=$(wc -l <<<"$types")
  summary=$(uniq -c <<<"$types" | awk '{printf "%s%s %s", (NR > 1 ? ", " : ""), $2, $1}')
  echo "map: $name: $count cells ($summary) in $(awk -v a="$start" -v b="$EPOCHREALTIME" 'BEGIN { printf "%.1f", b - a }') s"
}

# Map every library
for index in "${!libs[@]}"; do
  map_one "${libs[index]}" "${names[index]}"
done

# Report the result
if ((${#failed[@]})); then
  echo "map: ${#failed[@]} of ${#libs[@]} libraries failed: ${failed[*]}" >&2
  exit 1
fi
echo "map: all ${#libs[@]} libraries mapped"

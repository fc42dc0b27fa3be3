#!/usr/bin/env bash
# Study cut with 8 workers and with 1
#
# Runs the batch of studies/ci.toml with --jobs 8 and with --jobs 1 and fails unless both write
# the same points file and glitch points file, comment lines aside (they name the command).
set -euo pipefail

cd "$(dirname "$0")/../.."
prong=${PRONG:-./target/release/prong}
study=studies/ci.toml
name=ci
keep=build/ci/workers

# run the cut once for each worker count and keep its points
rm -rf "$keep"
for jobs in 8 1; do
  echo "study cut with --jobs $jobs"
  start=$SECONDS
  "$prong" noise --study "$study" --jobs "$jobs" --report "$keep/report_$jobs"
  mkdir -p "$keep/$jobs"
  found=0
  for file in build/noise/"$name"/*.csv; do
    [ -e "$file" ] || continue
    grep -v '^#' "$file" > "$keep/$jobs/$(basename "$file")"
    found=$((found + 1))
  done
  if [ "$found" -eq 0 ]; then
    echo "the study cut with --jobs $jobs left no points file in build/noise/$name" >&2
    exit 1
  fi
  echo "--jobs $jobs: $found points file(s), $((SECONDS - start)) s"
done

# compare the points, file for file
status=0
for file in "$keep"/8/*.csv; do
  other="$keep/1/$(basename "$file")"
  if [ ! -e "$other" ]; then
    echo "$(basename "$file") was written with --jobs 8 and not with --jobs 1" >&2
    status=1
  elif ! diff -q "$file" "$other" >/dev/null; then
    echo "$(basename "$file") differs between --jobs 8 and --jobs 1:" >&2
    diff "$file" "$other" | head -20 >&2
    status=1
  else
    echo "$(basename "$file"): $(wc -l < "$file") lines, the same with --jobs 8 and --jobs 1"
  fi
done
for file in "$keep"/1/*.csv; do
  [ -e "$keep/8/$(basename "$file")" ] || { echo "$(basename "$file") was written with --jobs 1 and not with --jobs 8" >&2; status=1; }
done
exit $status

# CPU limit of CI's workers

# Print the first line of a cgroup file, failing on an empty one
first_line() {
  local line=
  IFS= read -r line < "$1" || [ -n "$line" ] || {
    echo "$1:1: empty" >&2
    return 1
  }
  printf '%s\n' "$line"
}

# Print the CPU quota of one cgroup folder as whole CPUs, rounded up, or nothing without a quota
cgroup_cpu_quota() {
  local folder=$1 line quota period rest

  # cgroup v2: "max PERIOD" or "QUOTA PERIOD"
  if [ -f "$folder/cpu.max" ]; then
    line=$(first_line "$folder/cpu.max") || return 1
    read -r quota period rest <<< "$line"
    if [ -n "$rest" ] || ! [[ $period =~ ^[1-9][0-9]*$ ]] || ! [[ $quota == max || $quota =~ ^[1-9][0-9]*$ ]]; then
      echo "$folder/cpu.max:1: '$line' is not 'max PERIOD' or 'QUOTA PERIOD' in whole microseconds" >&2
      return 1
    fi
    [ "$quota" = max ] || echo $(((quota + period - 1) / period))
    return 0
  fi

  # cgroup v1: a quota of -1 sets none
  if [ -f "$folder/cpu.cfs_quota_us" ]; then
    quota=$(first_line "$folder/cpu.cfs_quota_us") || return 1
    if ! [[ $quota == -1 || $quota =~ ^[1-9][0-9]*$ ]]; then
      echo "$folder/cpu.cfs_quota_us:1: '$quota' is not -1 or a whole number of microseconds" >&2
      return 1
    fi
    [ "$quota" = -1 ] && return 0
    if [ ! -f "$folder/cpu.cfs_period_us" ]; then
      echo "$folder/cpu.cfs_period_us is missing beside a quota of $quota us" >&2
      return 1
    fi
    period=$(first_line "$folder/cpu.cfs_period_us") || return 1
    if ! [[ $period =~ ^[1-9][0-9]*$ ]]; then
      echo "$folder/cpu.cfs_period_us:1: '$period' is not a whole number of microseconds" >&2
      return 1
    fi
    echo $(((quota + period - 1) / period))
  fi
}

# Print the least of a CPU count and the quotas of the given cgroup folders
worker_count() {
  local count=$1 folder quota
  shift
  if ! [[ $count =~ ^[1-9][0-9]*$ ]]; then
    echo "CPU count '$count' is not a whole number" >&2
    return 1
  fi
  for folder in "$@"; do
    quota=$(cgroup_cpu_quota "$folder") || return 1
    if [ -n "$quota" ]; then
      echo "cgroup $folder: quota of $quota CPU(s)" >&2
      ((quota < count)) && count=$quota
    fi
  done
  echo "$count"
}

# List the cgroup folders of this process and their parents, for v2 and the v1 cpu controller
cgroup_folders() {
  local line own path mount mounts
  while IFS= read -r line; do
    own=${line#*:*:}
    [ "$own" = / ] && own=
    case ${line%%:*}:$(cut -d: -f2 <<< "$line") in
      0:) mounts=(/sys/fs/cgroup /sys/fs/cgroup/unified) ;;
      *:cpu | *:cpu,* | *,cpu | *,cpu,*) mounts=(/sys/fs/cgroup/cpu /sys/fs/cgroup/cpu,cpuacct /sys/fs/cgroup/cpuacct,cpu) ;;
      *) continue ;;
    esac
    for mount in "${mounts[@]}"; do
      [ -d "$mount" ] || continue
      # walk up to the mount, because a parent can hold the tighter quota
      path=$own
      while :; do
        [ -d "$mount$path" ] && echo "$mount$path"
        [ -z "$path" ] && break
        path=${path%/*}
      done
    done
  done < /proc/self/cgroup
}

# Print the workers that CI gives every step: the least of nproc and the cgroup quotas
ci_workers() {
  local folders=()
  mapfile -t folders < <(cgroup_folders)
  worker_count "$(nproc)" "${folders[@]}"
}

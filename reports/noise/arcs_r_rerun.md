# Study of every R arc, run again with a window for each point

Written by `python3 reports/noise/compare_runs.py --old build/arcs_r_at_4d532f7.md --worst reports/noise/arcs_r_worst.csv --points build/noise/arcs_r --output reports/noise/arcs_r_rerun.md --title 'Study of every R arc, run again with a window for each point' --note 'The earlier report is reports/noise/arcs_r.md as committed at 4d532f7 (git show 4d532f7:reports/noise/arcs_r.md), whose points were run with one long window a batch at commits 2e468cd and 0dd8d34. The later run is the job list of studies/arcs_r.toml at commit 983797b, each point in its own window, whose report and worst-points file stand beside this file.'`. Do not edit; run the command again.

The earlier report is reports/noise/arcs_r.md as committed at 4d532f7 (git show 4d532f7:reports/noise/arcs_r.md), whose points were run with one long window a batch at commits 2e468cd and 0dd8d34. The later run is the job list of studies/arcs_r.toml at commit 983797b, each point in its own window, whose report and worst-points file stand beside this file.

Of 344 worst cases in the earlier report, 344 agree within 0.1 ps or 0.1 mV and 0 differ. The earlier figures are as that report prints them (0.01 ps, 0.1 mV).

Among those that agree, the largest difference is 0.01 ps and 0.0 mV, each taken at the earlier report's decimals.

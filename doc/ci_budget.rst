CI budget
=========

CI runs ``.ci/run`` on a fresh clone with an empty HOME, and must end within
60 minutes on a 2-core machine. The table gives the time of each step of
``.ci/run`` as measured on the commit that added the first four cells
(tap_1, fill_1, conb_1 and inv_1). The steps were timed one by one on a
fresh clone of that commit on this machine, which has 8 cores. The last
three steps were then run again pinned to 2 of the cores with ``taskset``.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - ``apt-get update`` and ``apt-get install make``
     - 4.1
     - not measured
   * - ``make venvs`` (both venvs from PyPI)
     - 70.6
     - not measured
   * - ``make rebuilt`` (netlists, layouts and LEF into ``build/views/``)
     - 5.2
     - 5.1
   * - ``pytest`` (the project's tests)
     - 27.0
     - 22.8
   * - ``signoff run signoff/hush.toml``
     - 11.6
     - 14.9
   * - Total
     - 118.5
     -

The installs are bound by the network, not by the cores. The whole run
takes about 2 minutes, far inside the budget. The table is measured again
whenever a part adds a step that takes more than a minute.

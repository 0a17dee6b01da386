CI budget
=========

CI runs ``.ci/run`` on a fresh clone with an empty HOME, and must end within
60 minutes on a 2-core machine. The table gives the time of each step of
``.ci/run`` as measured on the commit that added the characteriser. The
steps were timed one by one on a fresh clone of that commit on this machine,
which has 8 cores, and the last three were then run again pinned to 2 of the
cores with ``taskset``. The two install steps were timed on the commit that
added the first four cells, and were not timed again, since the
characteriser adds no package.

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
   * - ``make rebuilt`` (netlists, layouts, LEF, extraction, Liberty and
       Verilog into ``build/views/``)
     - 9.4
     - 10.0
   * - ``pytest`` (the project's tests)
     - 38.6
     - 35.7
   * - ``signoff run signoff/hush.toml``
     - 9.1
     - 13.9
   * - Total
     - 131.8
     -

The whole of ``.ci/run`` on that clone took 122 s on 8 cores, where the venv
install was faster than in the earlier measurement. The characteriser takes
about 2 s of ``make rebuilt`` for both corners, and
``tests/test_inv_figures.py`` about 20 s of ``pytest``, most of it in two
decks that load the models through ``.lib``. The table is measured again
whenever a part adds a step that takes more than a minute.

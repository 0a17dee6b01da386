# Generated layouts

The .mag files in this folder are written by `.venv/bin/python -m hush.stick` (run by `make`) from the stick files in `sticks/`, the sizes in `cells/sizes.toml` and the row template in `tech/template.toml`. A change is made in the stick file, the sizes or the template, never in a .mag file. `make test` writes them again into `build/views/mag/`, and sign-off's rebuilt check holds the two copies equal.

# Sample

## Layout

No table here.

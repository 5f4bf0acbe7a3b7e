# Sample

## Use

text

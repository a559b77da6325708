# Singles as an empty mapping
cells:
  pair:
    singles: {}

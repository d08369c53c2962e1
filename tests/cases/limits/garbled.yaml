parameters: [tt
  spec: {

parameters:
  tt:
    spec:
      iq_l_ma: {minimum: {value: 6.3}, maximum: {value: 9.9}}
  slow:
    spec:
      iq_l_ma: {minimum: {value: 6.3}, maximum: {value: 9.8}}

* garbled
C0 B A 58.9.7f

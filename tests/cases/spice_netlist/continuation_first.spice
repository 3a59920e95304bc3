* a continuation with no line before it
+ c1 a b 1f
c2 a b 1f

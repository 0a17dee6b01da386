# A converted chapter

Three inverters in a ring, with one device line read right.

#### CMOS Schmitt Trigger DC analysis

```

vdd 9 0 dc 5V
m1 2 1 0 0 mn 1=1u w=1u
m2 2 1 9 9 mp 1=1u w=2u
m3 3 2 0 0 mn 1=1u w=1u
m4 3 2 9 9 mp 1=1u w=2u
m5 1 3 0 0 mn 1=1u w=1u
m6 1 3 9 9 mp l=1u w=2u
.model mn nmos vto=1 gamma=0.4 kp=2.5e-5
.model mp pmos vto=-1 gamma=0.4 kp=1.0e-5
.end
  
```

Text after the deck.

```
m7 4 3 0 0 mn 1=1u w=1u
```

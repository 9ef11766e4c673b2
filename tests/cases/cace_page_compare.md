## Comparison with sign-off

| Figure | CACE | Sign-off |
|---|---|---|
| vx_vy_gain | 0.9983 | 0.9983 |

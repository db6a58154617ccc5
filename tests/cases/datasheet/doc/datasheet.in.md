# mini
{generated}
{corners}
{rows}
{plots}
## Integration
{macro_size}
{macro_pins}
{macro_corners}
![macro](macro_layout.png)
{blocks}
| Item | Reason |
|---|---|
{pending}

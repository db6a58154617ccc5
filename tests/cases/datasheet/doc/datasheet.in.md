# mini
{generated}
{corners}
{rows}
{plots}
| Item | Reason |
|---|---|
{pending}
